* ----------------------------------------------------------------------------
* datain.spice    write data driver
* ----------------------------------------------------------------------------

.subckt datain DI DW DWB VDD VSS

* input stages
XN1 dib DI VSS VSS sg13_lv_nmos w=0.40u l=0.13u $ light load on the register
XP1 dib DI VDD VDD sg13_lv_pmos w=0.70u l=0.13u $ p/n 1.7
XN2 dit dib VSS VSS sg13_lv_nmos w=0.40u l=0.13u $ second phase, for DWB
XP2 dit dib VDD VDD sg13_lv_pmos w=0.70u l=0.13u $ p/n 1.7

* line drivers
XNDW DW dib VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 $ sinks a bitline through the write pass gate
XPDW DW dib VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2 $ only holds the high side
XNDWB DWB dit VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 $ sinks a bitline through the write pass gate
XPDWB DWB dit VDD VDD sg13_lv_pmos w=1.50u l=0.13u ng=2 $ only holds the high side

.ends datain
