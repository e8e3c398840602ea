* ----------------------------------------------------------------------------
* wdrv.spice    NMOS pass-gate write driver
* ----------------------------------------------------------------------------

.subckt wdrv BL BLB DW DWB WSEL VSS

XNBL  BL  WSEL DW  VSS sg13_lv_nmos w=0.60u l=0.13u $ 4x access, overpowers the cell pull-up
XNBLB BLB WSEL DWB VSS sg13_lv_nmos w=0.60u l=0.13u $ 4x access, overpowers the cell pull-up

.ends wdrv
