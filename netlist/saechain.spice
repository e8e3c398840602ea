* ----------------------------------------------------------------------------
* saechain.spice    sense-enable delay chain with screen tap
* ----------------------------------------------------------------------------

.subckt saechain RCLK SCREEN SAE VDD VSS

* delay line
* Two stages set the wait for the split; their channel length trims it.
XN1  d1  RCLK VSS VSS sg13_lv_nmos w=0.50u l=0.20u $ light load on RCLK
XP1  d1  RCLK VDD VDD sg13_lv_pmos w=1.00u l=0.20u $ p/n 2
XN2  d2  d1   VSS VSS sg13_lv_nmos w=0.70u l=0.20u $ delay stage, both tap gates
XP2  d2  d1   VDD VDD sg13_lv_pmos w=1.40u l=0.20u $ delay stage, both tap gates

* screen select
XNSI scrb SCREEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ static pin, minimum
XPSI scrb SCREEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ static pin, minimum

XPNA na d2   VDD VDD sg13_lv_pmos w=0.30u l=0.13u $ normal tap gate, slow
XPNB na scrb VDD VDD sg13_lv_pmos w=0.30u l=0.13u $ normal tap gate, slow
XNNA na d2   nam VSS sg13_lv_nmos w=0.38u l=0.13u $ 2-stack, slow
XNNB nam scrb VSS VSS sg13_lv_nmos w=0.38u l=0.13u $ 2-stack, slow

XPSA ns d2     VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ screen tap gate
XPSB ns SCREEN VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ screen tap gate
XNSA ns d2     nsm VSS sg13_lv_nmos w=1.40u l=0.13u $ 2-stack
XNSB nsm SCREEN VSS VSS sg13_lv_nmos w=1.40u l=0.13u $ 2-stack

XPOA sel na VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ merges the taps
XPOB sel ns VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ merges the taps
XNOA sel na selm VSS sg13_lv_nmos w=1.20u l=0.13u $ 2-stack
XNOB selm ns VSS VSS sg13_lv_nmos w=1.20u l=0.13u $ 2-stack

* SAE driver, 8 tails of 3 um, 8 precharge headers, ctrl gates and 10 fF of wire
XNB1 saeb sel VSS VSS sg13_lv_nmos w=1.20u l=0.13u $ inverts the merged tap
XPB1 saeb sel VDD VDD sg13_lv_pmos w=2.40u l=0.13u $ fan-out 2.5 into the SAE driver
XNB2 SAE saeb VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=4 $ about 45 fF of load
XPB2 SAE saeb VDD VDD sg13_lv_pmos w=6.00u l=0.13u ng=4 $ sharp rise for the latch tails

.ends saechain
