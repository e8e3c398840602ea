* ----------------------------------------------------------------------------
* dout.spice    read data latch and output driver
* ----------------------------------------------------------------------------

.subckt dout SO SOB QEN Q VDD VSS

* input inverters
* Both sense outputs see the same gate load, to keep the amplifier balanced.
XNA a SO VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ small, equal load on SO
XPA a SO VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ p/n 1.7
XNB b SOB VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ small, equal load on SOB
XPB b SOB VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ p/n 1.7
XNQE qenb QEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ two PMOS enable gates
XPQE qenb QEN VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ p/n 1.7

* set and reset
* Only the side whose sense output falls moves the latch, so the unresolved
* amplifier, with both outputs high, leaves it alone. That side pulls its own
* node down through a and b and the other node up directly from SO or SOB, so
* Q is driven on both edges.
XNSX x b sx VSS sg13_lv_nmos w=1.00u l=0.13u $ overpowers the keeper pull-up
XNSE sx QEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ enable
XNRX xb a rx VSS sg13_lv_nmos w=1.00u l=0.13u $ overpowers the keeper pull-up
XNRE rx QEN VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ enable
XPSX x SO px VDD sg13_lv_pmos w=2.00u l=0.13u $ overpowers the keeper pull-down
XPSE px qenb VDD VDD sg13_lv_pmos w=2.00u l=0.13u $ enable
XPRX xb SOB pxb VDD sg13_lv_pmos w=2.00u l=0.13u $ overpowers the keeper pull-down
XPRE pxb qenb VDD VDD sg13_lv_pmos w=2.00u l=0.13u $ enable

* keeper
XNX x xb VSS VSS sg13_lv_nmos w=0.20u l=0.13u $ holds only
XPX x xb VDD VDD sg13_lv_pmos w=0.15u l=0.25u $ weak, loses to the set stack
XNXB xb x VSS VSS sg13_lv_nmos w=0.20u l=0.13u $ holds only
XPXB xb x VDD VDD sg13_lv_pmos w=0.15u l=0.25u $ weak, loses to the reset stack

* output driver
XNQ Q x VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 10 fF and one kit inverter
XPQ Q x VDD VDD sg13_lv_pmos w=1.80u l=0.13u $ p/n 1.7

.ends dout
