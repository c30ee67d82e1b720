* zalvo_sram_8x8: Zalvo 8T SRAM bank, 8 words x 8 bits, stagger on (lvs form)
* generated from zalvo.description; do not edit
.subckt zalvo_inv A Y VDD VSS
MP Y A VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
.ends zalvo_inv

.subckt zalvo_inv2 A Y VDD VSS
MP Y A VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 m=1
MN Y A VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 m=1
.ends zalvo_inv2

.subckt zalvo_nand2 A0 A1 Y VDD VSS
MP0 Y A0 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MP1 Y A1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MN0 Y A0 S1 VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 m=1
MN1 S1 A1 VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 m=1
.ends zalvo_nand2

.subckt zalvo_nand3 A0 A1 A2 Y VDD VSS
MP0 Y A0 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MP1 Y A1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MP2 Y A2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MN0 Y A0 S1 VSS sg13_hv_nmos w=1.8u l=0.6u ng=1 m=1
MN1 S1 A1 S2 VSS sg13_hv_nmos w=1.8u l=0.6u ng=1 m=1
MN2 S2 A2 VSS VSS sg13_hv_nmos w=1.8u l=0.6u ng=1 m=1
.ends zalvo_nand3

.subckt zalvo_latch D G GB Q QB VDD VSS
* input transmission gate, on while G = 1
MTN D G X VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
MTP D GB X VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
* storage inverter and output buffer
MI1P QB X VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MI1N QB X VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
MI2P Q QB VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MI2N Q QB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
* clocked feedback inverter QB -> X, on while G = 0
MFP1 FP QB VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MFP2 X G FP VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
MFN2 X GB FN VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
MFN1 FN QB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
.ends zalvo_latch

.subckt zalvo_line A Y VDD VSS
MP Y A VDD VDD sg13_hv_pmos w=4.8u l=0.5u ng=1 m=1
MN Y A VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=1 m=1
.ends zalvo_line

.subckt zalvo_wldrv A Y VDD VSS
MP Y A VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
MN Y A VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends zalvo_wldrv

.subckt zalvo_outdrv A Y VDD VSS
MP Y A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MN Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends zalvo_outdrv

.subckt zalvo_wdrv A0 A1 Y VDD VSS
MP0 Y A0 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
MP1 Y A1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
MN0 Y A0 S1 VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
MN1 S1 A1 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
.ends zalvo_wdrv

.subckt zalvo_dly A Y VDD VSS
MP Y A VDD VDD sg13_hv_pmos w=0.9u l=2u ng=1 m=1
MN Y A VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
.ends zalvo_dly

.subckt zalvo_nor2 A0 A1 Y VDD VSS
MP0 Y A0 S1 VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 m=1
MP1 S1 A1 VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 m=1
MN0 Y A0 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
MN1 Y A1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
.ends zalvo_nor2

.subckt zalvo_outstep AP AN Y VDD VSS
MP Y AP VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MN Y AN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends zalvo_outstep

.subckt zalvo_bitcell8t WBL WBLB WWL RWL RBL VDD VSS
* cross-coupled pair
MPUL Q QB VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
MPDL Q QB VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 m=1
MPUR QB Q VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
MPDR QB Q VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 m=1
* write access on WWL
MWAL WBL WWL Q VSS sg13_hv_nmos w=0.9u l=4u ng=1 m=1
MWAR WBLB WWL QB VSS sg13_hv_nmos w=0.9u l=4u ng=1 m=1
* decoupled read stack
MRA RBL RWL RX VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 m=1
MRB RX QB VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
.ends zalvo_bitcell8t

.subckt zalvo_column8 WBL WBLB W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 RBL PREB SOUT VDD VSS
XC0 WBL WBLB W0 R0 RBL VDD VSS zalvo_bitcell8t
XC1 WBL WBLB W1 R1 RBL VDD VSS zalvo_bitcell8t
XC2 WBL WBLB W2 R2 RBL VDD VSS zalvo_bitcell8t
XC3 WBL WBLB W3 R3 RBL VDD VSS zalvo_bitcell8t
XC4 WBL WBLB W4 R4 RBL VDD VSS zalvo_bitcell8t
XC5 WBL WBLB W5 R5 RBL VDD VSS zalvo_bitcell8t
XC6 WBL WBLB W6 R6 RBL VDD VSS zalvo_bitcell8t
XC7 WBL WBLB W7 R7 RBL VDD VSS zalvo_bitcell8t
* RBL precharge (PREB low) and single-ended sense
MPRE RBL PREB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
MSP SOUT RBL VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MSN SOUT RBL VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
.ends zalvo_column8

.subckt zalvo_replica8 W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 RBL PREB RDEN SAE SAEB VDD VSS
XC0 VSS VDD W0 R0 RBL VDD VSS zalvo_bitcell8t
XC1 VSS VDD W1 R1 RBL VDD VSS zalvo_bitcell8t
XC2 VSS VDD W2 R2 RBL VDD VSS zalvo_bitcell8t
XC3 VSS VDD W3 R3 RBL VDD VSS zalvo_bitcell8t
XC4 VSS VDD W4 R4 RBL VDD VSS zalvo_bitcell8t
XC5 VSS VDD W5 R5 RBL VDD VSS zalvo_bitcell8t
XC6 VSS VDD W6 R6 RBL VDD VSS zalvo_bitcell8t
XC7 VSS VDD W7 R7 RBL VDD VSS zalvo_bitcell8t
* RBL precharge and the replica sense; SR rises once the replica cell has read 0
MPRE RBL PREB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
MSP SR RBL VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
MSN SR RBL VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
* the sense enable and its complement, driven onto the lines across the bits
XSN2 RDEN SR SAE0 VDD VSS zalvo_nand2
XSI SAE0 SAE VDD VSS zalvo_line
* SAEB from SAE0 too, not from the loaded SAE line: the latches open on both at once
XSJ1 SAE0 SAE1 VDD VSS zalvo_inv2
XSJ SAE1 SAEB VDD VSS zalvo_line
.ends zalvo_replica8

.subckt zalvo_slice8x2 WBL0 WBLB0 RBL0 SOUT0 WBL1 WBLB1 RBL1 SOUT1 W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 PREB VDD VSS
XCOL0 WBL0 WBLB0 W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 RBL0 PREB SOUT0 VDD VSS zalvo_column8
XCOL1 WBL1 WBLB1 W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 RBL1 PREB SOUT1 VDD VSS zalvo_column8
.ends zalvo_slice8x2

.subckt zalvo_ctrl CLK CE WE SAEB CKI CKB PREB ENR ENW RDEN WEN0 WEN1 WEN2 WEN3 VDD VSS
* clock lines to every input latch: transparent while CLK is low (G = CKB, GB = CKI)
XC1 CLK CK1 VDD VSS zalvo_inv
XC2 CK1 CK2 VDD VSS zalvo_inv2
XCI CK1 CKI VDD VSS zalvo_line
XCB CK2 CKB VDD VSS zalvo_line
XLCE CE CKB CKI CEQ CEQB VDD VSS zalvo_latch
XLWE WE CKB CKI WEQ WEQB VDD VSS zalvo_latch
* the clock of the access pulse, buffered apart from the heavily loaded latch clocks
XP1 CLK CKPB VDD VSS zalvo_inv
XP2 CKPB CKP VDD VSS zalvo_inv2
* the access's kind from the latched inputs, decoded while CLK is low (off the clock path)
XKR CEQ WEQB RDQB VDD VSS zalvo_nand2
XKRI RDQB RDQ VDD VSS zalvo_inv
XKW CEQ WEQ WRQB VDD VSS zalvo_nand2
XKWI WRQB WRQ VDD VSS zalvo_inv
* access pulse: CKP and not(CKP delayed); the read and write enables are the pulse
* gated by the access's kind in one gate each
XDP0 CKP DP_1 VDD VSS zalvo_dly
XDP1 DP_1 DP_2 VDD VSS zalvo_dly
XDP2 DP_2 DP_3 VDD VSS zalvo_dly
XDP3 DP_3 DP_4 VDD VSS zalvo_dly
XDP4 DP_4 DP_5 VDD VSS zalvo_dly
XDP5 DP_5 DP_6 VDD VSS zalvo_dly
XDP6 DP_6 DP_7 VDD VSS zalvo_dly
XDP7 DP_7 DP_8 VDD VSS zalvo_dly
XDP8 DP_8 DP_9 VDD VSS zalvo_dly
XDP9 DP_9 DP_10 VDD VSS zalvo_dly
XDP10 DP_10 DP_11 VDD VSS zalvo_dly
XDP11 DP_11 DP_12 VDD VSS zalvo_dly
XDP12 DP_12 DP_13 VDD VSS zalvo_dly
XDP13 DP_13 DP_14 VDD VSS zalvo_dly
XDP14 DP_14 CKDB VDD VSS zalvo_dly
XPN CKP CKDB CEQ PULB VDD VSS zalvo_nand3
XRN CKP CKDB RDQ ENRB VDD VSS zalvo_nand3
XRI ENRB ENR VDD VSS zalvo_line
XWN CKP CKDB WRQ ENWB VDD VSS zalvo_nand3
XWI ENWB ENW VDD VSS zalvo_line
* the read enable of the replica column's sense-enable gate (a separate line: ENR's
* own driver carries the row gates)
XRE ENRB RDEN VDD VSS zalvo_inv2
* RBL precharge off (PREB high) from the CLK edge, during the pulse and until SAE has
* closed the output latches: precharge restarting first would feed the latches a
* precharged RBL. From CK1 it is off well before any wordline rises.
XQN PULB SAEB CK1 PRE1 VDD VSS zalvo_nand3
XQI PRE1 PRE2 VDD VSS zalvo_inv
XQD PRE2 PREB VDD VSS zalvo_line
* write-driver group enables
XWG0a ENW WENB0 VDD VSS zalvo_inv
XWG0b WENB0 WEN0 VDD VSS zalvo_line
XDW10 ENW DW1_1 VDD VSS zalvo_dly
XDW11 DW1_1 ENW1 VDD VSS zalvo_dly
XWG1a ENW1 WENB1 VDD VSS zalvo_inv
XWG1b WENB1 WEN1 VDD VSS zalvo_line
XDW20 ENW1 DW2_1 VDD VSS zalvo_dly
XDW21 DW2_1 ENW2 VDD VSS zalvo_dly
XWG2a ENW2 WENB2 VDD VSS zalvo_inv
XWG2b WENB2 WEN2 VDD VSS zalvo_line
XDW30 ENW2 DW3_1 VDD VSS zalvo_dly
XDW31 DW3_1 ENW3 VDD VSS zalvo_dly
XWG3a ENW3 WENB3 VDD VSS zalvo_inv
XWG3b WENB3 WEN3 VDD VSS zalvo_line
.ends zalvo_ctrl

.subckt zalvo_decoder A0 A1 A2 CKI CKB ENR ENW RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 VDD VSS
* address latches, transparent while CLK is low
XLA0 A0 CKB CKI AQ0 AQB0 VDD VSS zalvo_latch
XLA1 A1 CKB CKI AQ1 AQB1 VDD VSS zalvo_latch
XLA2 A2 CKB CKI AQ2 AQB2 VDD VSS zalvo_latch
* predecoders
XPA0n AQB0 AQB1 PA0b VDD VSS zalvo_nand2
XPA0d PA0b PA0 VDD VSS zalvo_line
XPA1n AQ0 AQB1 PA1b VDD VSS zalvo_nand2
XPA1d PA1b PA1 VDD VSS zalvo_line
XPA2n AQB0 AQ1 PA2b VDD VSS zalvo_nand2
XPA2d PA2b PA2 VDD VSS zalvo_line
XPA3n AQ0 AQ1 PA3b VDD VSS zalvo_nand2
XPA3d PA3b PA3 VDD VSS zalvo_line
* chunk b gated by the read and write enables, onto the bus
XPBR0n AQB2 ENR PBR0b VDD VSS zalvo_nand2
XPBR0d PBR0b PBR0 VDD VSS zalvo_line
XPBR1n AQ2 ENR PBR1b VDD VSS zalvo_nand2
XPBR1d PBR1b PBR1 VDD VSS zalvo_line
XPBW0n AQB2 ENW PBW0b VDD VSS zalvo_nand2
XPBW0d PBW0b PBW0 VDD VSS zalvo_line
XPBW1n AQ2 ENW PBW1b VDD VSS zalvo_nand2
XPBW1d PBW1b PBW1 VDD VSS zalvo_line
* row gates and wordline drivers
XRG0 PA0 PBR0 RWLB0 VDD VSS zalvo_nand2
XRD0 RWLB0 RWL0 VDD VSS zalvo_wldrv
XWG0 PA0 PBW0 WWLB0 VDD VSS zalvo_nand2
XWD0 WWLB0 WWL0 VDD VSS zalvo_wldrv
XRG1 PA1 PBR0 RWLB1 VDD VSS zalvo_nand2
XRD1 RWLB1 RWL1 VDD VSS zalvo_wldrv
XWG1 PA1 PBW0 WWLB1 VDD VSS zalvo_nand2
XWD1 WWLB1 WWL1 VDD VSS zalvo_wldrv
XRG2 PA2 PBR0 RWLB2 VDD VSS zalvo_nand2
XRD2 RWLB2 RWL2 VDD VSS zalvo_wldrv
XWG2 PA2 PBW0 WWLB2 VDD VSS zalvo_nand2
XWD2 WWLB2 WWL2 VDD VSS zalvo_wldrv
XRG3 PA3 PBR0 RWLB3 VDD VSS zalvo_nand2
XRD3 RWLB3 RWL3 VDD VSS zalvo_wldrv
XWG3 PA3 PBW0 WWLB3 VDD VSS zalvo_nand2
XWD3 WWLB3 WWL3 VDD VSS zalvo_wldrv
XRG4 PA0 PBR1 RWLB4 VDD VSS zalvo_nand2
XRD4 RWLB4 RWL4 VDD VSS zalvo_wldrv
XWG4 PA0 PBW1 WWLB4 VDD VSS zalvo_nand2
XWD4 WWLB4 WWL4 VDD VSS zalvo_wldrv
XRG5 PA1 PBR1 RWLB5 VDD VSS zalvo_nand2
XRD5 RWLB5 RWL5 VDD VSS zalvo_wldrv
XWG5 PA1 PBW1 WWLB5 VDD VSS zalvo_nand2
XWD5 WWLB5 WWL5 VDD VSS zalvo_wldrv
XRG6 PA2 PBR1 RWLB6 VDD VSS zalvo_nand2
XRD6 RWLB6 RWL6 VDD VSS zalvo_wldrv
XWG6 PA2 PBW1 WWLB6 VDD VSS zalvo_nand2
XWD6 WWLB6 WWL6 VDD VSS zalvo_wldrv
XRG7 PA3 PBR1 RWLB7 VDD VSS zalvo_nand2
XRD7 RWLB7 RWL7 VDD VSS zalvo_wldrv
XWG7 PA3 PBW1 WWLB7 VDD VSS zalvo_nand2
XWD7 WWLB7 WWL7 VDD VSS zalvo_wldrv
.ends zalvo_decoder

.subckt zalvo_bitio DIN WEN CKI CKB SAE SAEB SOUT WBL WBLB DOUT VDD VSS
XLD DIN CKB CKI DQ DQB VDD VSS zalvo_latch
XWL WEN DQB WBL VDD VSS zalvo_wdrv
XWR WEN DQ WBLB VDD VSS zalvo_wdrv
XLO SOUT SAE SAEB SQ SQB VDD VSS zalvo_latch
XOD SQ DOUT VDD VSS zalvo_outdrv
XOB SQ S1 VDD VSS zalvo_inv
XOS0 S1 OS_1 VDD VSS zalvo_dly
XOS1 OS_1 S1D VDD VSS zalvo_dly
XOP S1 S1D AP VDD VSS zalvo_nand2
XON S1 S1D AN VDD VSS zalvo_nor2
XOE AP AN DOUT VDD VSS zalvo_outstep
.ends zalvo_bitio

.subckt zalvo_sram_8x8 CLK CE WE ADDR[2] ADDR[1] ADDR[0] DIN[7] DIN[6] DIN[5] DIN[4] DIN[3] DIN[2] DIN[1] DIN[0] DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] VDD VSS
XCTRL CLK CE WE SAEB CKI CKB PREB ENR ENW RDEN WEN0 WEN1 WEN2 WEN3 VDD VSS zalvo_ctrl
XDEC ADDR[0] ADDR[1] ADDR[2] CKI CKB ENR ENW R0 R1 R2 R3 R4 R5 R6 R7 W0 W1 W2 W3 W4 W5 W6 W7 VDD VSS zalvo_decoder
XSL0 WBL0 WBLB0 RBL0 SOUT0 WBL1 WBLB1 RBL1 SOUT1 W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 PREB VDD VSS zalvo_slice8x2
XSL1 WBL2 WBLB2 RBL2 SOUT2 WBL3 WBLB3 RBL3 SOUT3 W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 PREB VDD VSS zalvo_slice8x2
XSL2 WBL4 WBLB4 RBL4 SOUT4 WBL5 WBLB5 RBL5 SOUT5 W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 PREB VDD VSS zalvo_slice8x2
XSL3 WBL6 WBLB6 RBL6 SOUT6 WBL7 WBLB7 RBL7 SOUT7 W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 PREB VDD VSS zalvo_slice8x2
XREP W0 W1 W2 W3 W4 W5 W6 W7 R0 R1 R2 R3 R4 R5 R6 R7 RBLR PREB RDEN SAE SAEB VDD VSS zalvo_replica8
XIO0 DIN[0] WEN0 CKI CKB SAE SAEB SOUT0 WBL0 WBLB0 DOUT[0] VDD VSS zalvo_bitio
XIO1 DIN[1] WEN0 CKI CKB SAE SAEB SOUT1 WBL1 WBLB1 DOUT[1] VDD VSS zalvo_bitio
XIO2 DIN[2] WEN1 CKI CKB SAE SAEB SOUT2 WBL2 WBLB2 DOUT[2] VDD VSS zalvo_bitio
XIO3 DIN[3] WEN1 CKI CKB SAE SAEB SOUT3 WBL3 WBLB3 DOUT[3] VDD VSS zalvo_bitio
XIO4 DIN[4] WEN2 CKI CKB SAE SAEB SOUT4 WBL4 WBLB4 DOUT[4] VDD VSS zalvo_bitio
XIO5 DIN[5] WEN2 CKI CKB SAE SAEB SOUT5 WBL5 WBLB5 DOUT[5] VDD VSS zalvo_bitio
XIO6 DIN[6] WEN3 CKI CKB SAE SAEB SOUT6 WBL6 WBLB6 DOUT[6] VDD VSS zalvo_bitio
XIO7 DIN[7] WEN3 CKI CKB SAE SAEB SOUT7 WBL7 WBLB7 DOUT[7] VDD VSS zalvo_bitio
.ends zalvo_sram_8x8
