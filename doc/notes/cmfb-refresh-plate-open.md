# Refresh caps' top plates open in the redrawn CMFB

The first extraction of the CMFB at its new sizes failed LVS with 25 nets in the layout
against 21 in the schematic. Each of the four refresh caps' top plates was a net of its
own, and the two NMOS switches that should reach it shared another.

The top plate is brought out by a TopMetal1 tab that ends 0.13 um inside the cap, where
the kit's cmim PCell starts its TopMetal1 plate at the 9.08 um size of the first cut and at
the 12.86 um sense cap. At 18.2 um the PCell insets that plate by 0.28 um, so the tab
stopped 0.15 um short of it and touched only the MIM layer.

The tab now runs 0.5 um into the cap, past the inset at either size. DRC stays clean and
LVS matches (the record of the core configuration, doc/runs/usvar_core_signoff.txt).
