* ----------------------------------------------------------------------------
* precharge.spice    bitline precharge and equaliser
* ----------------------------------------------------------------------------

.subckt precharge BL BLB PREB VDDA

XPBL  BL  PREB VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u $ restores a written 0 well inside the low phase
XPBLB BLB PREB VDDA VDDA sg13_lv_pmos w=0.50u l=0.13u $ restores a written 0 well inside the low phase
XPEQ  BL  PREB BLB  VDDA sg13_lv_pmos w=0.30u l=0.13u $ equaliser, evens out the last millivolts

.ends precharge
