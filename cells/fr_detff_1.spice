* fr_detff_1 double-edge flip-flop, Q takes D at every CLK edge

.subckt fr_detff_1 D CLK Q VDD VSS
* clock inverters, cn = !CLK and cp = CLK
XNCN cn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPCN cn CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNCP cp cn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPCP cp cn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* latch transparent while CLK is low: input gate, inverter, feedback on while CLK is high
XNLI lo cn D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPLI lo cp D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XNLO lo_b lo VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPLO lo_b lo VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNLF1 lo cp lf_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNLF2 lf_n lo_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPLF1 lo cn lf_p VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XPLF2 lf_p lo_b VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* latch transparent while CLK is high: input gate, inverter, feedback on while CLK is low
XNHI hi cp D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPHI hi cn D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XNHO hi_b hi VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPHO hi_b hi VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNHF1 hi cn hf_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNHF2 hf_n hi_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPHF1 hi cp hf_p VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XPHF2 hf_p hi_b VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1

* mux, the holding latch to y: lo_b while CLK is high, hi_b while CLK is low
XNML y cp lo_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPML y cn lo_b VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNMH y cn hi_b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPMH y cp hi_b VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* output inverter
XNQ Q y VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPQ Q y VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
