* ----------------------------------------------------------------------------
* ctrl.spice    clock buffer, delayed clock and array strobes
* ----------------------------------------------------------------------------

.subckt ctrl CLK CE WE A0 SAE CLKI CLKD RCLK PREB WLEN WSEL0 WSEL1 S0 S0B S1 S1B
+ QEN VDD VSS

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
XNCK1 ck1 CLK VSS VSS sg13_lv_nmos w=0.40u l=0.13u $ light load on the pin buffer
XPCK1 ck1 CLK VDD VDD sg13_lv_pmos w=0.70u l=0.13u $ p/n 1.7
XNCKI CLKI ck1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 $ 16 register clock inputs and wire
XPCKI CLKI ck1 VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=2 $ p/n 1.7

* ----------------------------------------------------------------------------
* Delayed clock
* ----------------------------------------------------------------------------
* The replica copies the register's clock inverters, slave switch and output
* stages. Its slave node is cleared while CLK is low, so it rises at every
* CLK rise and sets the slowest clock-to-Q of the address registers.

* register replica
XNRCB rckb CLKI VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ as dff
XPRCB rckb CLKI VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ as dff
XNRCP rckp rckb VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ as dff
XPRCP rckp rckb VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ as dff
XNRMB rmb VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ as dff master inverter, held high
XPRMB rmb VSS VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ as dff master inverter, held high
XNRTS rmb rckp rs VSS sg13_lv_nmos w=0.30u l=0.13u $ as dff slave switch
XPRTS rmb rckb rs VDD sg13_lv_pmos w=0.30u l=0.13u $ as dff slave switch
XNRCL rs rckb VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ clears the slave while CLK low
XNRSB rsb rs VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ as dff
XPRSB rsb rs VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ as dff
XNRQ rq rsb VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ as dff output
XPRQ rq rsb VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ as dff output
XPRQL VDD rq VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ second predecoder input
XNRQL VSS rq VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ second predecoder input

* predecoder replica
XPRNA rn rq VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ as rowdec predecoder
XPRNB rn VDD VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ as rowdec predecoder
XNRNA rn rq rnm VSS sg13_lv_nmos w=0.60u l=0.13u $ as rowdec predecoder
XNRNB rnm VDD VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ as rowdec predecoder
XNRM rm rn VSS VSS sg13_lv_nmos w=0.80u l=0.13u $ as predecoded line driver
XPRM rm rn VDD VDD sg13_lv_pmos w=1.60u l=0.13u $ as predecoded line driver
XPRML0 VDD rm VDD VDD sg13_lv_pmos w=2.00u l=0.13u $ four row-gate inputs
XNRML0 VSS rm VSS VSS sg13_lv_nmos w=4.00u l=0.13u $ four row-gate inputs
CWRM rm VSS 8f $ estimated wire, as a predecoded line

* gate with the registered CE
XPCDA cdb rm VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XPCDB cdb CE VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one inverter load
XNCDA cdb rm cdm VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack
XNCDB cdm CE VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack
XNCD CLKD cdb VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ strobe gates and the read clock
XPCD CLKD cdb VDD VDD sg13_lv_pmos w=2.00u l=0.13u $ p/n 2

* ----------------------------------------------------------------------------
* Decoded inputs
* ----------------------------------------------------------------------------
XNWEB web WE VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ few gates
XPWEB web WE VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ p/n 1.7
XNA0B a0b A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ few gates
XPA0B a0b A0 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ p/n 1.7
XNSAB saeb SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ mux release, fast
XPSAB saeb SAE VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ p/n 1.7

* ----------------------------------------------------------------------------
* Wordline enable
* ----------------------------------------------------------------------------
* A read's wordline falls at SAE, a write's stays up for the whole CLKD.
XPWK wk web VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one gate load
XPWKS wk SAE VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ one gate load
XNWK wk web wkm VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack
XNWKS wkm SAE VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ 2-stack
XPWLA wlenb CLKD VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ drives the WLEN inverter
XPWLB wlenb wk VDD VDD sg13_lv_pmos w=1.00u l=0.13u $ drives the WLEN inverter
XNWLA wlenb CLKD wlm VSS sg13_lv_nmos w=1.20u l=0.13u $ 2-stack
XNWLB wlm wk VSS VSS sg13_lv_nmos w=1.20u l=0.13u $ 2-stack
XNWL WLEN wlenb VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 $ 16 row gates and 8 fF wire
XPWL WLEN wlenb VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 $ p/n 2

* ----------------------------------------------------------------------------
* Write selects
* ----------------------------------------------------------------------------
XPW0A ws0b CLKD VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ drives the WSEL0 inverter
XPW0B ws0b WE VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ drives the WSEL0 inverter
XPW0C ws0b a0b VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ drives the WSEL0 inverter
XNW0A ws0b CLKD ws0m VSS sg13_lv_nmos w=1.20u l=0.13u $ 3-stack
XNW0B ws0m WE ws0n VSS sg13_lv_nmos w=1.20u l=0.13u $ 3-stack
XNW0C ws0n a0b VSS VSS sg13_lv_nmos w=1.20u l=0.13u $ 3-stack
XNWS0 WSEL0 ws0b VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=4 $ holds the idle select against coupling from PREB and the mux lines
XPWS0 WSEL0 ws0b VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 $ 8 write drivers and 23 fF of drawn wire

XPW1A ws1b CLKD VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ drives the WSEL1 inverter
XPW1B ws1b WE VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ drives the WSEL1 inverter
XPW1C ws1b A0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ drives the WSEL1 inverter
XNW1A ws1b CLKD ws1m VSS sg13_lv_nmos w=1.20u l=0.13u $ 3-stack
XNW1B ws1m WE ws1n VSS sg13_lv_nmos w=1.20u l=0.13u $ 3-stack
XNW1C ws1n A0 VSS VSS sg13_lv_nmos w=1.20u l=0.13u $ 3-stack
XNWS1 WSEL1 ws1b VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=4 $ holds the idle select against coupling from PREB and the mux lines
XPWS1 WSEL1 ws1b VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 $ 8 write drivers and 16 fF of drawn wire

* ----------------------------------------------------------------------------
* Read clock
* ----------------------------------------------------------------------------
* RCLK opens the mux and starts the sense chain in reads only, because in a
* write the latch would fire on two equal nodes and sit metastable.
XPRDA rdb CLKD VDD VDD sg13_lv_pmos w=1.20u l=0.13u $ drives the RCLK inverter
XPRDB rdb web VDD VDD sg13_lv_pmos w=1.20u l=0.13u $ drives the RCLK inverter
XNRDA rdb CLKD rdm VSS sg13_lv_nmos w=1.60u l=0.13u $ 2-stack
XNRDB rdm web VSS VSS sg13_lv_nmos w=1.60u l=0.13u $ 2-stack
XNRD RCLK rdb VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 $ mux selects, QEN gate and the chain input
XPRD RCLK rdb VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2 $ p/n 2

* ----------------------------------------------------------------------------
* Column mux selects
* ----------------------------------------------------------------------------
* Both sides open at SAE, so the latch resolves on the sense nodes alone.

XPS0A s0x RCLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ drives the S0 inverter
XPS0B s0x a0b VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ drives the S0 inverter
XPS0C s0x saeb VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ drives the S0 inverter
XNS0A s0x saeb s0m VSS sg13_lv_nmos w=1.50u l=0.13u $ 3-stack
XNS0B s0m RCLK s0n VSS sg13_lv_nmos w=1.50u l=0.13u $ 3-stack
XNS0C s0n a0b VSS VSS sg13_lv_nmos w=1.50u l=0.13u $ 3-stack
XNS0 S0 s0x VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 $ 16 mux gates, the S0B driver and 10 fF wire
XPS0 S0 s0x VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 $ p/n 2
XNS0N S0B S0 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=4 $ 16 mux PMOS gates and 10 fF wire, opens the mux before the wordline
XPS0N S0B S0 VDD VDD sg13_lv_pmos w=6.00u l=0.13u ng=4 $ p/n 2

XPS1A s1x RCLK VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ drives the S1 inverter
XPS1B s1x A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ drives the S1 inverter
XPS1C s1x saeb VDD VDD sg13_lv_pmos w=0.60u l=0.13u $ drives the S1 inverter
XNS1A s1x saeb s1m VSS sg13_lv_nmos w=1.50u l=0.13u $ 3-stack
XNS1B s1m RCLK s1n VSS sg13_lv_nmos w=1.50u l=0.13u $ 3-stack
XNS1C s1n A0 VSS VSS sg13_lv_nmos w=1.50u l=0.13u $ 3-stack
XNS1 S1 s1x VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 $ 16 mux gates, the S1B driver and 10 fF wire
XPS1 S1 s1x VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 $ p/n 2
XNS1N S1B S1 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=4 $ 16 mux PMOS gates and 10 fF wire, opens the mux before the wordline
XPS1N S1B S1 VDD VDD sg13_lv_pmos w=6.00u l=0.13u ng=4 $ p/n 2

* ----------------------------------------------------------------------------
* Output latch enable
* ----------------------------------------------------------------------------
* QEN opens with the read clock, ahead of SAE, so the output latch takes the
* sense output as soon as it resolves. The latch moves only on a falling sense
* output, so the unresolved amplifier (both outputs high) cannot disturb it.
* QEN closes with CLKI, ahead of CLKD and so ahead of the SAE fall.
XPQNA qnb RCLK VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ drives the QEN inverter
XPQNB qnb CLKI VDD VDD sg13_lv_pmos w=0.80u l=0.13u $ drives the QEN inverter
XNQNA qnb RCLK qnm VSS sg13_lv_nmos w=1.20u l=0.13u $ 2-stack
XNQNB qnm CLKI VSS VSS sg13_lv_nmos w=1.20u l=0.13u $ 2-stack
XNQEN QEN qnb VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 $ 8 latches of 2 um gate and 10 fF wire
XPQEN QEN qnb VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=2 $ p/n 2

* ----------------------------------------------------------------------------
* Precharge release
* ----------------------------------------------------------------------------
* PREB rises with CLKD but falls only after a four-inverter copy of CLKD,
* which outlasts the row gate and wordline driver, so precharge never
* starts under an open wordline or write select.
XNPD1 pd1 CLKD VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ delay stage
XPPD1 pd1 CLKD VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ delay stage
XNPD2 pd2 pd1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ delay stage
XPPD2 pd2 pd1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ delay stage
XNPD3 pd3 pd2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ delay stage
XPPD3 pd3 pd2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ delay stage
XNPD4 pd4 pd3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u $ delay stage
XPPD4 pd4 pd3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u $ delay stage
XPPNA pnm CLKD VDD VDD sg13_lv_pmos w=1.50u l=0.13u $ 2-stack, slow rise on purpose
XPPNB pnb pd4 pnm VDD sg13_lv_pmos w=1.50u l=0.13u $ 2-stack, slow rise on purpose
XNPNA pnb CLKD VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ fast fall releases precharge
XNPNB pnb pd4 VSS VSS sg13_lv_nmos w=1.00u l=0.13u $ fast fall releases precharge
XNPRE PREB pnb VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=4 $ 16 precharge, 8 sense precharge, wire
XPPRE PREB pnb VDD VDD sg13_lv_pmos w=6.00u l=0.13u ng=4 $ p/n 2

.ends ctrl
