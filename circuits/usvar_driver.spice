* Usvar switch driver for one clock phase

.subckt usvar_driver PH EARLY LATE LATEB VDD VSS

* Input buffer
xin_n in_b PH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ small, because PH arrives through 500 ohm
xin_p in_b PH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ twice n for a centred threshold
xbuf_n phase in_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ drives the early and delay branches
xbuf_p phase in_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ twice n

* Early phase for the summing-node switches
xe1_n early_b phase VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ fanout of four into the last stage
xe1_p early_b phase VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ twice n
xe2_n EARLY early_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1    $ 0.3 pF of gates and wire, fast fall ahead of LATE
xe2_p EARLY early_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1    $ twice n

* Delay of the late phase
xd1_n delay1 phase VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1     $ long channel for a slow, controlled ramp
xd1_p delay1 phase VDD VDD sg13_lv_pmos w=1u l=1u ng=1       $ twice n, so both edges are delayed alike
xd1_c delay1 VSS cap_cmim w=6.5u l=6.5u                      $ 64 fF, holds the lead within 3 to 8 ns up to slow_hot
xd2_n delay2 delay1 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1    $ as the first delay stage
xd2_p delay2 delay1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1      $ as the first delay stage
xd2_c delay2 VSS cap_cmim w=6.5u l=6.5u                      $ as the first delay stage

* Late buffer
xl1_n late1 delay2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ squares up the slow ramp
xl1_p late1 delay2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ twice n
xl2_n late2 late1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drives both output branches
xl2_p late2 late1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ twice n

* Late and its complement. The pass gate stands in for one inverter delay, so that
* LATEB switches within about 0.1 ns of LATE.
xl3_n late3 late2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ fanout of about four into the last stage
xl3_p late3 late2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     $ twice n
xl4_n LATE late3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1    $ 0.75 pF of TG NMOS gates and wire, 1 to 2 ns edges
xl4_p LATE late3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1      $ twice n
xpass_n late2 VDD pass VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ matches the delay of xl3
xpass_p late2 VSS pass VDD sg13_lv_pmos w=2u l=0.13u ng=1    $ twice n
xl5_n LATEB pass VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1      $ 0.9 pF of TG PMOS gates and wire, 1 to 2 ns edges
xl5_p LATEB pass VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1      $ twice n

.ends usvar_driver
