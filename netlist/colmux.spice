* ----------------------------------------------------------------------------
* colmux.spice    2:1 transmission-gate column mux
* ----------------------------------------------------------------------------

.subckt colmux BL0 BLB0 BL1 BLB1 S0 S0B S1 S1B SBL SBLB VDD VSS

* column 0
XN0  BL0  S0  SBL  VSS sg13_lv_nmos w=0.30u l=0.13u $ weak near VDD, helps once the latch pulls low
XP0  BL0  S0B SBL  VDD sg13_lv_pmos w=0.60u l=0.13u $ carries the split near VDDA
XNB0 BLB0 S0  SBLB VSS sg13_lv_nmos w=0.30u l=0.13u $ weak near VDD, helps once the latch pulls low
XPB0 BLB0 S0B SBLB VDD sg13_lv_pmos w=0.60u l=0.13u $ carries the split near VDDA

* column 1
XN1  BL1  S1  SBL  VSS sg13_lv_nmos w=0.30u l=0.13u $ weak near VDD, helps once the latch pulls low
XP1  BL1  S1B SBL  VDD sg13_lv_pmos w=0.60u l=0.13u $ carries the split near VDDA
XNB1 BLB1 S1  SBLB VSS sg13_lv_nmos w=0.30u l=0.13u $ weak near VDD, helps once the latch pulls low
XPB1 BLB1 S1B SBLB VDD sg13_lv_pmos w=0.60u l=0.13u $ carries the split near VDDA

.ends colmux
