"""Measurement of the benches' records: fits, spectra, settling, held points and checks of the stimulus."""
