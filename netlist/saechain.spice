* ----------------------------------------------------------------------------
* saechain.spice    sense-enable delay chain with screen tap
* ----------------------------------------------------------------------------

.subckt saechain CLKD SCREEN SAE VDD VSS

* delay line
* Long channels set the delay per stage with few devices, so the chain stays
* short and its slope stays sharp at the taps.
XN1  d1  CLKD VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ light load on CLKD
XP1  d1  CLKD VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ p/n 2
XN2  d2  d1   VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ delay stage
XP2  d2  d1   VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ delay stage
XN3  d3  d2   VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ delay stage
XP3  d3  d2   VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ delay stage
XN4  d4  d3   VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ delay stage
XP4  d4  d3   VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ delay stage
XN5  d5  d4   VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ delay stage
XP5  d5  d4   VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ delay stage
XN6  d6  d5   VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ delay stage, screen tap
XP6  d6  d5   VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ delay stage, screen tap
XN7  d7  d6   VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ delay stage
XP7  d7  d6   VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ delay stage
XN8  d8  d7   VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ delay stage
XP8  d8  d7   VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ delay stage
XN9  d9  d8   VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ delay stage
XP9  d9  d8   VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ delay stage
XN10 d10 d9   VSS VSS sg13_lv_nmos w=0.30u l=0.26u $ delay stage, normal tap
XP10 d10 d9   VDD VDD sg13_lv_pmos w=0.60u l=0.26u $ delay stage, normal tap

* screen select
XNSI scrb SCREEN VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ static pin, minimum
XPSI scrb SCREEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ static pin, minimum

XPNA na d10  VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ normal tap gate
XPNB na scrb VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ normal tap gate
XNNA na d10  nam VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack
XNNB nam scrb VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack

XPSA ns d6     VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ screen tap gate
XPSB ns SCREEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ screen tap gate
XNSA ns d6     nsm VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack
XNSB nsm SCREEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack

XPOA sel na VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ merges the taps
XPOB sel ns VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ merges the taps
XNOA sel na selm VSS sg13_lv_nmos w=0.80u l=0.13u $ 2-stack
XNOB selm ns VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ 2-stack

* SAE driver, 8 tails of 2 um, ctrl gates and 10 fF of wire
XNB1 saeb sel VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ inverts the merged tap
XPB1 saeb sel VDD VDD sg13_lv_pmos w=1.20u l=0.13u $ p/n 2
XNB2 SAE saeb VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 $ about 30 fF of load
XPB2 SAE saeb VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 $ sharp rise for the latch tails

.ends saechain
