* ----------------------------------------------------------------------------
* rowdec.spice    predecoded NAND row decoder
* ----------------------------------------------------------------------------

.subckt rowdec A4 A3 A2 A1 A4B A3B A2B A1B WLEN WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7
+ WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VDD VSS

* predecode A2 A1
XPLO0A lob0 A2B VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XPLO0B lob0 A1B VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XNLO0A lob0 A2B lom0 VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNLO0B lom0 A1B VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNLO0 lo0 lob0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ four NAND3 inputs, 8 fF wire
XPLO0 lo0 lob0 VDD VDD sg13_lv_pmos w=1.60u l=0.13u $ p/n 2

XPLO1A lob1 A2B VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XPLO1B lob1 A1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XNLO1A lob1 A2B lom1 VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNLO1B lom1 A1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNLO1 lo1 lob1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ four NAND3 inputs, 8 fF wire
XPLO1 lo1 lob1 VDD VDD sg13_lv_pmos w=1.60u l=0.13u $ p/n 2

XPLO2A lob2 A2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XPLO2B lob2 A1B VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XNLO2A lob2 A2 lom2 VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNLO2B lom2 A1B VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNLO2 lo2 lob2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ four NAND3 inputs, 8 fF wire
XPLO2 lo2 lob2 VDD VDD sg13_lv_pmos w=1.60u l=0.13u $ p/n 2

XPLO3A lob3 A2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XPLO3B lob3 A1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XNLO3A lob3 A2 lom3 VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNLO3B lom3 A1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNLO3 lo3 lob3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ four NAND3 inputs, 8 fF wire
XPLO3 lo3 lob3 VDD VDD sg13_lv_pmos w=1.60u l=0.13u $ p/n 2

* predecode A4 A3
XPHI0A hib0 A4B VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XPHI0B hib0 A3B VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XNHI0A hib0 A4B him0 VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNHI0B him0 A3B VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNHI0 hi0 hib0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ four NAND3 inputs, 8 fF wire
XPHI0 hi0 hib0 VDD VDD sg13_lv_pmos w=1.60u l=0.13u $ p/n 2

XPHI1A hib1 A4B VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XPHI1B hib1 A3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XNHI1A hib1 A4B him1 VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNHI1B him1 A3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNHI1 hi1 hib1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ four NAND3 inputs, 8 fF wire
XPHI1 hi1 hib1 VDD VDD sg13_lv_pmos w=1.60u l=0.13u $ p/n 2

XPHI2A hib2 A4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XPHI2B hib2 A3B VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XNHI2A hib2 A4 him2 VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNHI2B him2 A3B VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNHI2 hi2 hib2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ four NAND3 inputs, 8 fF wire
XPHI2 hi2 hib2 VDD VDD sg13_lv_pmos w=1.60u l=0.13u $ p/n 2

XPHI3A hib3 A4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XPHI3B hib3 A3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XNHI3A hib3 A4 him3 VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNHI3B him3 A3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack, 2x unit
XNHI3 hi3 hib3 VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ four NAND3 inputs, 8 fF wire
XPHI3 hi3 hib3 VDD VDD sg13_lv_pmos w=1.60u l=0.13u $ p/n 2

* predecoded lines, estimated wire over 16 rows (40 um)
CWLO0 lo0 VSS 8f
CWLO1 lo1 VSS 8f
CWLO2 lo2 VSS 8f
CWLO3 lo3 VSS 8f
CWHI0 hi0 VSS 8f
CWHI1 hi1 VSS 8f
CWHI2 hi2 VSS 8f
CWHI3 hi3 VSS 8f

* row gates, WLEN nearest the output because it arrives last
XPR0A WLB0 hi0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR0B WLB0 lo0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR0C WLB0 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR0C WLB0 WLEN row0b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR0B row0b lo0 row0a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR0A row0a hi0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR1A WLB1 hi0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR1B WLB1 lo1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR1C WLB1 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR1C WLB1 WLEN row1b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR1B row1b lo1 row1a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR1A row1a hi0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR2A WLB2 hi0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR2B WLB2 lo2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR2C WLB2 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR2C WLB2 WLEN row2b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR2B row2b lo2 row2a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR2A row2a hi0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR3A WLB3 hi0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR3B WLB3 lo3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR3C WLB3 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR3C WLB3 WLEN row3b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR3B row3b lo3 row3a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR3A row3a hi0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR4A WLB4 hi1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR4B WLB4 lo0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR4C WLB4 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR4C WLB4 WLEN row4b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR4B row4b lo0 row4a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR4A row4a hi1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR5A WLB5 hi1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR5B WLB5 lo1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR5C WLB5 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR5C WLB5 WLEN row5b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR5B row5b lo1 row5a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR5A row5a hi1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR6A WLB6 hi1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR6B WLB6 lo2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR6C WLB6 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR6C WLB6 WLEN row6b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR6B row6b lo2 row6a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR6A row6a hi1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR7A WLB7 hi1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR7B WLB7 lo3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR7C WLB7 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR7C WLB7 WLEN row7b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR7B row7b lo3 row7a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR7A row7a hi1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR8A WLB8 hi2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR8B WLB8 lo0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR8C WLB8 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR8C WLB8 WLEN row8b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR8B row8b lo0 row8a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR8A row8a hi2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR9A WLB9 hi2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR9B WLB9 lo1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR9C WLB9 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR9C WLB9 WLEN row9b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR9B row9b lo1 row9a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR9A row9a hi2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR10A WLB10 hi2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR10B WLB10 lo2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR10C WLB10 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR10C WLB10 WLEN row10b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR10B row10b lo2 row10a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR10A row10a hi2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR11A WLB11 hi2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR11B WLB11 lo3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR11C WLB11 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR11C WLB11 WLEN row11b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR11B row11b lo3 row11a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR11A row11a hi2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR12A WLB12 hi3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR12B WLB12 lo0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR12C WLB12 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR12C WLB12 WLEN row12b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR12B row12b lo0 row12a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR12A row12a hi3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR13A WLB13 hi3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR13B WLB13 lo1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR13C WLB13 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR13C WLB13 WLEN row13b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR13B row13b lo1 row13a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR13A row13a hi3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR14A WLB14 hi3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR14B WLB14 lo2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR14C WLB14 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR14C WLB14 WLEN row14b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR14B row14b lo2 row14a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR14A row14a hi3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

XPR15A WLB15 hi3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR15B WLB15 lo3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XPR15C WLB15 WLEN VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ wldrv input, about 6 fF
XNR15C WLB15 WLEN row15b VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR15B row15b lo3 row15a VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall
XNR15A row15a hi3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ 3-stack, fast fall

.ends rowdec
