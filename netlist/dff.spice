* ----------------------------------------------------------------------------
* dff.spice    positive-edge master-slave register
* ----------------------------------------------------------------------------

.subckt dff D CLK Q QB VDD VSS

* local clock phases
XNCKB ckb CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ one small gate on CLKI
XPCKB ckb CLK VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ p/n 1.7 for equal edges
XNCKP ckp ckb VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ drives four gates
XPCKP ckp ckb VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ p/n 1.7 for equal edges

* input path
* The master closes three inverters after the CLK pin, so the input path
* carries a slow stage that keeps the hold time at the pins below zero.
XNDB1 d1 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ small load on the pin net
XPDB1 d1 D VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ p/n 1.7
XNDB2 d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=2.00u $ hold delay, long n for the falling D
XPDB2 d2 d1 VDD VDD sg13_lv_pmos w=0.15u l=0.38u $ hold delay
XNDB db d2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ drives the master switch
XPDB db d2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ p/n 1.7

* master, transparent while CLK low
XNTM db ckb m VSS sg13_lv_nmos w=0.30u l=0.13u $ transmission gate, n half
XPTM db ckp m VDD sg13_lv_pmos w=0.30u l=0.13u $ transmission gate, p half
XNMB mb m VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ master forward inverter
XPMB mb m VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ master forward inverter
XNMF mf mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XPMF mf mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XNTMF mf ckp m VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper switch, on while CLK high
XPTMF mf ckb m VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper switch, on while CLK high

* slave, transparent while CLK high
XNTS mb ckp s VSS sg13_lv_nmos w=0.30u l=0.13u $ transmission gate, n half
XPTS mb ckb s VDD sg13_lv_pmos w=0.30u l=0.13u $ transmission gate, p half
XNSB sb s VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ slave forward inverter
XPSB sb s VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ slave forward inverter
XNSF sf sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XPSF sf sb VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XNTSF sf ckb s VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper switch, on while CLK low
XPTSF sf ckp s VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper switch, on while CLK low

* outputs
XNQ Q sb VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ two predecoder inputs and wire
XPQ Q sb VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ p/n 1.7
XNQB QB s VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ two predecoder inputs and wire
XPQB QB s VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ p/n 1.7

.ends dff
