* zalvo_sram_64x32: Zalvo 8T SRAM bank, 64 words x 32 bits, stagger on (ngspice form)
* generated from zalvo.description; do not edit
.subckt zalvo_inv A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
.ends zalvo_inv

.subckt zalvo_inv2 A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 m=1
.ends zalvo_inv2

.subckt zalvo_nand2 A0 A1 Y VDD VSS
XP0 Y A0 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XP1 Y A1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XN0 Y A0 S1 VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 m=1
XN1 S1 A1 VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=1 m=1
.ends zalvo_nand2

.subckt zalvo_nand3 A0 A1 A2 Y VDD VSS
XP0 Y A0 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XP1 Y A1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XP2 Y A2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XN0 Y A0 S1 VSS sg13_hv_nmos w=1.8u l=0.6u ng=1 m=1
XN1 S1 A1 S2 VSS sg13_hv_nmos w=1.8u l=0.6u ng=1 m=1
XN2 S2 A2 VSS VSS sg13_hv_nmos w=1.8u l=0.6u ng=1 m=1
.ends zalvo_nand3

.subckt zalvo_latch D G GB Q QB VDD VSS
* input transmission gate, on while G = 1
XTN D G X VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XTP D GB X VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
* storage inverter and output buffer
XI1P QB X VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XI1N QB X VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XI2P Q QB VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XI2N Q QB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
* clocked feedback inverter QB -> X, on while G = 0
XFP1 FP QB VDD VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XFP2 X G FP VDD sg13_hv_pmos w=1.2u l=0.5u ng=1 m=1
XFN2 X GB FN VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XFN1 FN QB VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
.ends zalvo_latch

.subckt zalvo_line A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=4.8u l=0.5u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=2.4u l=0.6u ng=1 m=1
.ends zalvo_line

.subckt zalvo_wldrv A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends zalvo_wldrv

.subckt zalvo_outdrv A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends zalvo_outdrv

.subckt zalvo_wdrv A0 A1 Y VDD VSS
XP0 Y A0 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XP1 Y A1 VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XN0 Y A0 S1 VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
XN1 S1 A1 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1 m=1
.ends zalvo_wdrv

.subckt zalvo_dly A Y VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=0.9u l=2u ng=1 m=1
XN Y A VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
.ends zalvo_dly

.subckt zalvo_nor2 A0 A1 Y VDD VSS
XP0 Y A0 S1 VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 m=1
XP1 S1 A1 VDD VDD sg13_hv_pmos w=2.4u l=0.5u ng=1 m=1
XN0 Y A0 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XN1 Y A1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
.ends zalvo_nor2

.subckt zalvo_outstep AP AN Y VDD VSS
XP Y AP VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XN Y AN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends zalvo_outstep

.subckt zalvo_bitcell8t WBL WBLB WWL RWL RBL VDD VSS
* cross-coupled pair
XPUL Q QB VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XPDL Q QB VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 m=1
XPUR QB Q VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XPDR QB Q VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 m=1
* write access on WWL
XWAL WBL WWL Q VSS sg13_hv_nmos w=0.9u l=4u ng=1 m=1
XWAR WBLB WWL QB VSS sg13_hv_nmos w=0.9u l=4u ng=1 m=1
* decoupled read stack
XRA RBL RWL RX VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 m=1
XRB RX QB VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
.ends zalvo_bitcell8t

.subckt zalvo_column64 WBL WBLB W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL PREB SOUT VDD VSS
XC0 WBL WBLB W0 R0 RBL VDD VSS zalvo_bitcell8t
XC1 WBL WBLB W1 R1 RBL VDD VSS zalvo_bitcell8t
XC2 WBL WBLB W2 R2 RBL VDD VSS zalvo_bitcell8t
XC3 WBL WBLB W3 R3 RBL VDD VSS zalvo_bitcell8t
XC4 WBL WBLB W4 R4 RBL VDD VSS zalvo_bitcell8t
XC5 WBL WBLB W5 R5 RBL VDD VSS zalvo_bitcell8t
XC6 WBL WBLB W6 R6 RBL VDD VSS zalvo_bitcell8t
XC7 WBL WBLB W7 R7 RBL VDD VSS zalvo_bitcell8t
XC8 WBL WBLB W8 R8 RBL VDD VSS zalvo_bitcell8t
XC9 WBL WBLB W9 R9 RBL VDD VSS zalvo_bitcell8t
XC10 WBL WBLB W10 R10 RBL VDD VSS zalvo_bitcell8t
XC11 WBL WBLB W11 R11 RBL VDD VSS zalvo_bitcell8t
XC12 WBL WBLB W12 R12 RBL VDD VSS zalvo_bitcell8t
XC13 WBL WBLB W13 R13 RBL VDD VSS zalvo_bitcell8t
XC14 WBL WBLB W14 R14 RBL VDD VSS zalvo_bitcell8t
XC15 WBL WBLB W15 R15 RBL VDD VSS zalvo_bitcell8t
XC16 WBL WBLB W16 R16 RBL VDD VSS zalvo_bitcell8t
XC17 WBL WBLB W17 R17 RBL VDD VSS zalvo_bitcell8t
XC18 WBL WBLB W18 R18 RBL VDD VSS zalvo_bitcell8t
XC19 WBL WBLB W19 R19 RBL VDD VSS zalvo_bitcell8t
XC20 WBL WBLB W20 R20 RBL VDD VSS zalvo_bitcell8t
XC21 WBL WBLB W21 R21 RBL VDD VSS zalvo_bitcell8t
XC22 WBL WBLB W22 R22 RBL VDD VSS zalvo_bitcell8t
XC23 WBL WBLB W23 R23 RBL VDD VSS zalvo_bitcell8t
XC24 WBL WBLB W24 R24 RBL VDD VSS zalvo_bitcell8t
XC25 WBL WBLB W25 R25 RBL VDD VSS zalvo_bitcell8t
XC26 WBL WBLB W26 R26 RBL VDD VSS zalvo_bitcell8t
XC27 WBL WBLB W27 R27 RBL VDD VSS zalvo_bitcell8t
XC28 WBL WBLB W28 R28 RBL VDD VSS zalvo_bitcell8t
XC29 WBL WBLB W29 R29 RBL VDD VSS zalvo_bitcell8t
XC30 WBL WBLB W30 R30 RBL VDD VSS zalvo_bitcell8t
XC31 WBL WBLB W31 R31 RBL VDD VSS zalvo_bitcell8t
XC32 WBL WBLB W32 R32 RBL VDD VSS zalvo_bitcell8t
XC33 WBL WBLB W33 R33 RBL VDD VSS zalvo_bitcell8t
XC34 WBL WBLB W34 R34 RBL VDD VSS zalvo_bitcell8t
XC35 WBL WBLB W35 R35 RBL VDD VSS zalvo_bitcell8t
XC36 WBL WBLB W36 R36 RBL VDD VSS zalvo_bitcell8t
XC37 WBL WBLB W37 R37 RBL VDD VSS zalvo_bitcell8t
XC38 WBL WBLB W38 R38 RBL VDD VSS zalvo_bitcell8t
XC39 WBL WBLB W39 R39 RBL VDD VSS zalvo_bitcell8t
XC40 WBL WBLB W40 R40 RBL VDD VSS zalvo_bitcell8t
XC41 WBL WBLB W41 R41 RBL VDD VSS zalvo_bitcell8t
XC42 WBL WBLB W42 R42 RBL VDD VSS zalvo_bitcell8t
XC43 WBL WBLB W43 R43 RBL VDD VSS zalvo_bitcell8t
XC44 WBL WBLB W44 R44 RBL VDD VSS zalvo_bitcell8t
XC45 WBL WBLB W45 R45 RBL VDD VSS zalvo_bitcell8t
XC46 WBL WBLB W46 R46 RBL VDD VSS zalvo_bitcell8t
XC47 WBL WBLB W47 R47 RBL VDD VSS zalvo_bitcell8t
XC48 WBL WBLB W48 R48 RBL VDD VSS zalvo_bitcell8t
XC49 WBL WBLB W49 R49 RBL VDD VSS zalvo_bitcell8t
XC50 WBL WBLB W50 R50 RBL VDD VSS zalvo_bitcell8t
XC51 WBL WBLB W51 R51 RBL VDD VSS zalvo_bitcell8t
XC52 WBL WBLB W52 R52 RBL VDD VSS zalvo_bitcell8t
XC53 WBL WBLB W53 R53 RBL VDD VSS zalvo_bitcell8t
XC54 WBL WBLB W54 R54 RBL VDD VSS zalvo_bitcell8t
XC55 WBL WBLB W55 R55 RBL VDD VSS zalvo_bitcell8t
XC56 WBL WBLB W56 R56 RBL VDD VSS zalvo_bitcell8t
XC57 WBL WBLB W57 R57 RBL VDD VSS zalvo_bitcell8t
XC58 WBL WBLB W58 R58 RBL VDD VSS zalvo_bitcell8t
XC59 WBL WBLB W59 R59 RBL VDD VSS zalvo_bitcell8t
XC60 WBL WBLB W60 R60 RBL VDD VSS zalvo_bitcell8t
XC61 WBL WBLB W61 R61 RBL VDD VSS zalvo_bitcell8t
XC62 WBL WBLB W62 R62 RBL VDD VSS zalvo_bitcell8t
XC63 WBL WBLB W63 R63 RBL VDD VSS zalvo_bitcell8t
* RBL precharge (PREB low) and single-ended sense
XPRE RBL PREB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XSP SOUT RBL VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSN SOUT RBL VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
.ends zalvo_column64

.subckt zalvo_replica64 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL PREB RDEN SAE SAEB VDD VSS
XC0 VSS VDD W0 R0 RBL VDD VSS zalvo_bitcell8t
XC1 VSS VDD W1 R1 RBL VDD VSS zalvo_bitcell8t
XC2 VSS VDD W2 R2 RBL VDD VSS zalvo_bitcell8t
XC3 VSS VDD W3 R3 RBL VDD VSS zalvo_bitcell8t
XC4 VSS VDD W4 R4 RBL VDD VSS zalvo_bitcell8t
XC5 VSS VDD W5 R5 RBL VDD VSS zalvo_bitcell8t
XC6 VSS VDD W6 R6 RBL VDD VSS zalvo_bitcell8t
XC7 VSS VDD W7 R7 RBL VDD VSS zalvo_bitcell8t
XC8 VSS VDD W8 R8 RBL VDD VSS zalvo_bitcell8t
XC9 VSS VDD W9 R9 RBL VDD VSS zalvo_bitcell8t
XC10 VSS VDD W10 R10 RBL VDD VSS zalvo_bitcell8t
XC11 VSS VDD W11 R11 RBL VDD VSS zalvo_bitcell8t
XC12 VSS VDD W12 R12 RBL VDD VSS zalvo_bitcell8t
XC13 VSS VDD W13 R13 RBL VDD VSS zalvo_bitcell8t
XC14 VSS VDD W14 R14 RBL VDD VSS zalvo_bitcell8t
XC15 VSS VDD W15 R15 RBL VDD VSS zalvo_bitcell8t
XC16 VSS VDD W16 R16 RBL VDD VSS zalvo_bitcell8t
XC17 VSS VDD W17 R17 RBL VDD VSS zalvo_bitcell8t
XC18 VSS VDD W18 R18 RBL VDD VSS zalvo_bitcell8t
XC19 VSS VDD W19 R19 RBL VDD VSS zalvo_bitcell8t
XC20 VSS VDD W20 R20 RBL VDD VSS zalvo_bitcell8t
XC21 VSS VDD W21 R21 RBL VDD VSS zalvo_bitcell8t
XC22 VSS VDD W22 R22 RBL VDD VSS zalvo_bitcell8t
XC23 VSS VDD W23 R23 RBL VDD VSS zalvo_bitcell8t
XC24 VSS VDD W24 R24 RBL VDD VSS zalvo_bitcell8t
XC25 VSS VDD W25 R25 RBL VDD VSS zalvo_bitcell8t
XC26 VSS VDD W26 R26 RBL VDD VSS zalvo_bitcell8t
XC27 VSS VDD W27 R27 RBL VDD VSS zalvo_bitcell8t
XC28 VSS VDD W28 R28 RBL VDD VSS zalvo_bitcell8t
XC29 VSS VDD W29 R29 RBL VDD VSS zalvo_bitcell8t
XC30 VSS VDD W30 R30 RBL VDD VSS zalvo_bitcell8t
XC31 VSS VDD W31 R31 RBL VDD VSS zalvo_bitcell8t
XC32 VSS VDD W32 R32 RBL VDD VSS zalvo_bitcell8t
XC33 VSS VDD W33 R33 RBL VDD VSS zalvo_bitcell8t
XC34 VSS VDD W34 R34 RBL VDD VSS zalvo_bitcell8t
XC35 VSS VDD W35 R35 RBL VDD VSS zalvo_bitcell8t
XC36 VSS VDD W36 R36 RBL VDD VSS zalvo_bitcell8t
XC37 VSS VDD W37 R37 RBL VDD VSS zalvo_bitcell8t
XC38 VSS VDD W38 R38 RBL VDD VSS zalvo_bitcell8t
XC39 VSS VDD W39 R39 RBL VDD VSS zalvo_bitcell8t
XC40 VSS VDD W40 R40 RBL VDD VSS zalvo_bitcell8t
XC41 VSS VDD W41 R41 RBL VDD VSS zalvo_bitcell8t
XC42 VSS VDD W42 R42 RBL VDD VSS zalvo_bitcell8t
XC43 VSS VDD W43 R43 RBL VDD VSS zalvo_bitcell8t
XC44 VSS VDD W44 R44 RBL VDD VSS zalvo_bitcell8t
XC45 VSS VDD W45 R45 RBL VDD VSS zalvo_bitcell8t
XC46 VSS VDD W46 R46 RBL VDD VSS zalvo_bitcell8t
XC47 VSS VDD W47 R47 RBL VDD VSS zalvo_bitcell8t
XC48 VSS VDD W48 R48 RBL VDD VSS zalvo_bitcell8t
XC49 VSS VDD W49 R49 RBL VDD VSS zalvo_bitcell8t
XC50 VSS VDD W50 R50 RBL VDD VSS zalvo_bitcell8t
XC51 VSS VDD W51 R51 RBL VDD VSS zalvo_bitcell8t
XC52 VSS VDD W52 R52 RBL VDD VSS zalvo_bitcell8t
XC53 VSS VDD W53 R53 RBL VDD VSS zalvo_bitcell8t
XC54 VSS VDD W54 R54 RBL VDD VSS zalvo_bitcell8t
XC55 VSS VDD W55 R55 RBL VDD VSS zalvo_bitcell8t
XC56 VSS VDD W56 R56 RBL VDD VSS zalvo_bitcell8t
XC57 VSS VDD W57 R57 RBL VDD VSS zalvo_bitcell8t
XC58 VSS VDD W58 R58 RBL VDD VSS zalvo_bitcell8t
XC59 VSS VDD W59 R59 RBL VDD VSS zalvo_bitcell8t
XC60 VSS VDD W60 R60 RBL VDD VSS zalvo_bitcell8t
XC61 VSS VDD W61 R61 RBL VDD VSS zalvo_bitcell8t
XC62 VSS VDD W62 R62 RBL VDD VSS zalvo_bitcell8t
XC63 VSS VDD W63 R63 RBL VDD VSS zalvo_bitcell8t
* RBL precharge and the replica sense; SR rises once the replica cell has read 0
XPRE RBL PREB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XSP SR RBL VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSN SR RBL VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1
* the sense enable and its complement, driven onto the lines across the bits
XSN2 RDEN SR SAE0 VDD VSS zalvo_nand2
XSI SAE0 SAE VDD VSS zalvo_line
* SAEB from SAE0 too, not from the loaded SAE line: the latches open on both at once
XSJ1 SAE0 SAE1 VDD VSS zalvo_inv2
XSJ SAE1 SAEB VDD VSS zalvo_line
.ends zalvo_replica64

.subckt zalvo_slice64x8 WBL0 WBLB0 RBL0 SOUT0 WBL1 WBLB1 RBL1 SOUT1 WBL2 WBLB2 RBL2 SOUT2 WBL3 WBLB3 RBL3 SOUT3 WBL4 WBLB4 RBL4 SOUT4 WBL5 WBLB5 RBL5 SOUT5 WBL6 WBLB6 RBL6 SOUT6 WBL7 WBLB7 RBL7 SOUT7 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 PREB VDD VSS
XCOL0 WBL0 WBLB0 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL0 PREB SOUT0 VDD VSS zalvo_column64
XCOL1 WBL1 WBLB1 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL1 PREB SOUT1 VDD VSS zalvo_column64
XCOL2 WBL2 WBLB2 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL2 PREB SOUT2 VDD VSS zalvo_column64
XCOL3 WBL3 WBLB3 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL3 PREB SOUT3 VDD VSS zalvo_column64
XCOL4 WBL4 WBLB4 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL4 PREB SOUT4 VDD VSS zalvo_column64
XCOL5 WBL5 WBLB5 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL5 PREB SOUT5 VDD VSS zalvo_column64
XCOL6 WBL6 WBLB6 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL6 PREB SOUT6 VDD VSS zalvo_column64
XCOL7 WBL7 WBLB7 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBL7 PREB SOUT7 VDD VSS zalvo_column64
.ends zalvo_slice64x8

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

.subckt zalvo_decoder A0 A1 A2 A3 A4 A5 CKI CKB ENR ENW RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63 VDD VSS
* address latches, transparent while CLK is low
XLA0 A0 CKB CKI AQ0 AQB0 VDD VSS zalvo_latch
XLA1 A1 CKB CKI AQ1 AQB1 VDD VSS zalvo_latch
XLA2 A2 CKB CKI AQ2 AQB2 VDD VSS zalvo_latch
XLA3 A3 CKB CKI AQ3 AQB3 VDD VSS zalvo_latch
XLA4 A4 CKB CKI AQ4 AQB4 VDD VSS zalvo_latch
XLA5 A5 CKB CKI AQ5 AQB5 VDD VSS zalvo_latch
* predecoders
XPA0n AQB0 AQB1 AQB2 PA0b VDD VSS zalvo_nand3
XPA0d PA0b PA0 VDD VSS zalvo_line
XPA1n AQ0 AQB1 AQB2 PA1b VDD VSS zalvo_nand3
XPA1d PA1b PA1 VDD VSS zalvo_line
XPA2n AQB0 AQ1 AQB2 PA2b VDD VSS zalvo_nand3
XPA2d PA2b PA2 VDD VSS zalvo_line
XPA3n AQ0 AQ1 AQB2 PA3b VDD VSS zalvo_nand3
XPA3d PA3b PA3 VDD VSS zalvo_line
XPA4n AQB0 AQB1 AQ2 PA4b VDD VSS zalvo_nand3
XPA4d PA4b PA4 VDD VSS zalvo_line
XPA5n AQ0 AQB1 AQ2 PA5b VDD VSS zalvo_nand3
XPA5d PA5b PA5 VDD VSS zalvo_line
XPA6n AQB0 AQ1 AQ2 PA6b VDD VSS zalvo_nand3
XPA6d PA6b PA6 VDD VSS zalvo_line
XPA7n AQ0 AQ1 AQ2 PA7b VDD VSS zalvo_nand3
XPA7d PA7b PA7 VDD VSS zalvo_line
XPB0n AQB3 AQB4 AQB5 PB0b VDD VSS zalvo_nand3
XPB0d PB0b PB0 VDD VSS zalvo_inv
XPB1n AQ3 AQB4 AQB5 PB1b VDD VSS zalvo_nand3
XPB1d PB1b PB1 VDD VSS zalvo_inv
XPB2n AQB3 AQ4 AQB5 PB2b VDD VSS zalvo_nand3
XPB2d PB2b PB2 VDD VSS zalvo_inv
XPB3n AQ3 AQ4 AQB5 PB3b VDD VSS zalvo_nand3
XPB3d PB3b PB3 VDD VSS zalvo_inv
XPB4n AQB3 AQB4 AQ5 PB4b VDD VSS zalvo_nand3
XPB4d PB4b PB4 VDD VSS zalvo_inv
XPB5n AQ3 AQB4 AQ5 PB5b VDD VSS zalvo_nand3
XPB5d PB5b PB5 VDD VSS zalvo_inv
XPB6n AQB3 AQ4 AQ5 PB6b VDD VSS zalvo_nand3
XPB6d PB6b PB6 VDD VSS zalvo_inv
XPB7n AQ3 AQ4 AQ5 PB7b VDD VSS zalvo_nand3
XPB7d PB7b PB7 VDD VSS zalvo_inv
* chunk b gated by the read and write enables, onto the bus
XPBR0n PB0 ENR PBR0b VDD VSS zalvo_nand2
XPBR0d PBR0b PBR0 VDD VSS zalvo_line
XPBR1n PB1 ENR PBR1b VDD VSS zalvo_nand2
XPBR1d PBR1b PBR1 VDD VSS zalvo_line
XPBR2n PB2 ENR PBR2b VDD VSS zalvo_nand2
XPBR2d PBR2b PBR2 VDD VSS zalvo_line
XPBR3n PB3 ENR PBR3b VDD VSS zalvo_nand2
XPBR3d PBR3b PBR3 VDD VSS zalvo_line
XPBR4n PB4 ENR PBR4b VDD VSS zalvo_nand2
XPBR4d PBR4b PBR4 VDD VSS zalvo_line
XPBR5n PB5 ENR PBR5b VDD VSS zalvo_nand2
XPBR5d PBR5b PBR5 VDD VSS zalvo_line
XPBR6n PB6 ENR PBR6b VDD VSS zalvo_nand2
XPBR6d PBR6b PBR6 VDD VSS zalvo_line
XPBR7n PB7 ENR PBR7b VDD VSS zalvo_nand2
XPBR7d PBR7b PBR7 VDD VSS zalvo_line
XPBW0n PB0 ENW PBW0b VDD VSS zalvo_nand2
XPBW0d PBW0b PBW0 VDD VSS zalvo_line
XPBW1n PB1 ENW PBW1b VDD VSS zalvo_nand2
XPBW1d PBW1b PBW1 VDD VSS zalvo_line
XPBW2n PB2 ENW PBW2b VDD VSS zalvo_nand2
XPBW2d PBW2b PBW2 VDD VSS zalvo_line
XPBW3n PB3 ENW PBW3b VDD VSS zalvo_nand2
XPBW3d PBW3b PBW3 VDD VSS zalvo_line
XPBW4n PB4 ENW PBW4b VDD VSS zalvo_nand2
XPBW4d PBW4b PBW4 VDD VSS zalvo_line
XPBW5n PB5 ENW PBW5b VDD VSS zalvo_nand2
XPBW5d PBW5b PBW5 VDD VSS zalvo_line
XPBW6n PB6 ENW PBW6b VDD VSS zalvo_nand2
XPBW6d PBW6b PBW6 VDD VSS zalvo_line
XPBW7n PB7 ENW PBW7b VDD VSS zalvo_nand2
XPBW7d PBW7b PBW7 VDD VSS zalvo_line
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
XRG4 PA4 PBR0 RWLB4 VDD VSS zalvo_nand2
XRD4 RWLB4 RWL4 VDD VSS zalvo_wldrv
XWG4 PA4 PBW0 WWLB4 VDD VSS zalvo_nand2
XWD4 WWLB4 WWL4 VDD VSS zalvo_wldrv
XRG5 PA5 PBR0 RWLB5 VDD VSS zalvo_nand2
XRD5 RWLB5 RWL5 VDD VSS zalvo_wldrv
XWG5 PA5 PBW0 WWLB5 VDD VSS zalvo_nand2
XWD5 WWLB5 WWL5 VDD VSS zalvo_wldrv
XRG6 PA6 PBR0 RWLB6 VDD VSS zalvo_nand2
XRD6 RWLB6 RWL6 VDD VSS zalvo_wldrv
XWG6 PA6 PBW0 WWLB6 VDD VSS zalvo_nand2
XWD6 WWLB6 WWL6 VDD VSS zalvo_wldrv
XRG7 PA7 PBR0 RWLB7 VDD VSS zalvo_nand2
XRD7 RWLB7 RWL7 VDD VSS zalvo_wldrv
XWG7 PA7 PBW0 WWLB7 VDD VSS zalvo_nand2
XWD7 WWLB7 WWL7 VDD VSS zalvo_wldrv
XRG8 PA0 PBR1 RWLB8 VDD VSS zalvo_nand2
XRD8 RWLB8 RWL8 VDD VSS zalvo_wldrv
XWG8 PA0 PBW1 WWLB8 VDD VSS zalvo_nand2
XWD8 WWLB8 WWL8 VDD VSS zalvo_wldrv
XRG9 PA1 PBR1 RWLB9 VDD VSS zalvo_nand2
XRD9 RWLB9 RWL9 VDD VSS zalvo_wldrv
XWG9 PA1 PBW1 WWLB9 VDD VSS zalvo_nand2
XWD9 WWLB9 WWL9 VDD VSS zalvo_wldrv
XRG10 PA2 PBR1 RWLB10 VDD VSS zalvo_nand2
XRD10 RWLB10 RWL10 VDD VSS zalvo_wldrv
XWG10 PA2 PBW1 WWLB10 VDD VSS zalvo_nand2
XWD10 WWLB10 WWL10 VDD VSS zalvo_wldrv
XRG11 PA3 PBR1 RWLB11 VDD VSS zalvo_nand2
XRD11 RWLB11 RWL11 VDD VSS zalvo_wldrv
XWG11 PA3 PBW1 WWLB11 VDD VSS zalvo_nand2
XWD11 WWLB11 WWL11 VDD VSS zalvo_wldrv
XRG12 PA4 PBR1 RWLB12 VDD VSS zalvo_nand2
XRD12 RWLB12 RWL12 VDD VSS zalvo_wldrv
XWG12 PA4 PBW1 WWLB12 VDD VSS zalvo_nand2
XWD12 WWLB12 WWL12 VDD VSS zalvo_wldrv
XRG13 PA5 PBR1 RWLB13 VDD VSS zalvo_nand2
XRD13 RWLB13 RWL13 VDD VSS zalvo_wldrv
XWG13 PA5 PBW1 WWLB13 VDD VSS zalvo_nand2
XWD13 WWLB13 WWL13 VDD VSS zalvo_wldrv
XRG14 PA6 PBR1 RWLB14 VDD VSS zalvo_nand2
XRD14 RWLB14 RWL14 VDD VSS zalvo_wldrv
XWG14 PA6 PBW1 WWLB14 VDD VSS zalvo_nand2
XWD14 WWLB14 WWL14 VDD VSS zalvo_wldrv
XRG15 PA7 PBR1 RWLB15 VDD VSS zalvo_nand2
XRD15 RWLB15 RWL15 VDD VSS zalvo_wldrv
XWG15 PA7 PBW1 WWLB15 VDD VSS zalvo_nand2
XWD15 WWLB15 WWL15 VDD VSS zalvo_wldrv
XRG16 PA0 PBR2 RWLB16 VDD VSS zalvo_nand2
XRD16 RWLB16 RWL16 VDD VSS zalvo_wldrv
XWG16 PA0 PBW2 WWLB16 VDD VSS zalvo_nand2
XWD16 WWLB16 WWL16 VDD VSS zalvo_wldrv
XRG17 PA1 PBR2 RWLB17 VDD VSS zalvo_nand2
XRD17 RWLB17 RWL17 VDD VSS zalvo_wldrv
XWG17 PA1 PBW2 WWLB17 VDD VSS zalvo_nand2
XWD17 WWLB17 WWL17 VDD VSS zalvo_wldrv
XRG18 PA2 PBR2 RWLB18 VDD VSS zalvo_nand2
XRD18 RWLB18 RWL18 VDD VSS zalvo_wldrv
XWG18 PA2 PBW2 WWLB18 VDD VSS zalvo_nand2
XWD18 WWLB18 WWL18 VDD VSS zalvo_wldrv
XRG19 PA3 PBR2 RWLB19 VDD VSS zalvo_nand2
XRD19 RWLB19 RWL19 VDD VSS zalvo_wldrv
XWG19 PA3 PBW2 WWLB19 VDD VSS zalvo_nand2
XWD19 WWLB19 WWL19 VDD VSS zalvo_wldrv
XRG20 PA4 PBR2 RWLB20 VDD VSS zalvo_nand2
XRD20 RWLB20 RWL20 VDD VSS zalvo_wldrv
XWG20 PA4 PBW2 WWLB20 VDD VSS zalvo_nand2
XWD20 WWLB20 WWL20 VDD VSS zalvo_wldrv
XRG21 PA5 PBR2 RWLB21 VDD VSS zalvo_nand2
XRD21 RWLB21 RWL21 VDD VSS zalvo_wldrv
XWG21 PA5 PBW2 WWLB21 VDD VSS zalvo_nand2
XWD21 WWLB21 WWL21 VDD VSS zalvo_wldrv
XRG22 PA6 PBR2 RWLB22 VDD VSS zalvo_nand2
XRD22 RWLB22 RWL22 VDD VSS zalvo_wldrv
XWG22 PA6 PBW2 WWLB22 VDD VSS zalvo_nand2
XWD22 WWLB22 WWL22 VDD VSS zalvo_wldrv
XRG23 PA7 PBR2 RWLB23 VDD VSS zalvo_nand2
XRD23 RWLB23 RWL23 VDD VSS zalvo_wldrv
XWG23 PA7 PBW2 WWLB23 VDD VSS zalvo_nand2
XWD23 WWLB23 WWL23 VDD VSS zalvo_wldrv
XRG24 PA0 PBR3 RWLB24 VDD VSS zalvo_nand2
XRD24 RWLB24 RWL24 VDD VSS zalvo_wldrv
XWG24 PA0 PBW3 WWLB24 VDD VSS zalvo_nand2
XWD24 WWLB24 WWL24 VDD VSS zalvo_wldrv
XRG25 PA1 PBR3 RWLB25 VDD VSS zalvo_nand2
XRD25 RWLB25 RWL25 VDD VSS zalvo_wldrv
XWG25 PA1 PBW3 WWLB25 VDD VSS zalvo_nand2
XWD25 WWLB25 WWL25 VDD VSS zalvo_wldrv
XRG26 PA2 PBR3 RWLB26 VDD VSS zalvo_nand2
XRD26 RWLB26 RWL26 VDD VSS zalvo_wldrv
XWG26 PA2 PBW3 WWLB26 VDD VSS zalvo_nand2
XWD26 WWLB26 WWL26 VDD VSS zalvo_wldrv
XRG27 PA3 PBR3 RWLB27 VDD VSS zalvo_nand2
XRD27 RWLB27 RWL27 VDD VSS zalvo_wldrv
XWG27 PA3 PBW3 WWLB27 VDD VSS zalvo_nand2
XWD27 WWLB27 WWL27 VDD VSS zalvo_wldrv
XRG28 PA4 PBR3 RWLB28 VDD VSS zalvo_nand2
XRD28 RWLB28 RWL28 VDD VSS zalvo_wldrv
XWG28 PA4 PBW3 WWLB28 VDD VSS zalvo_nand2
XWD28 WWLB28 WWL28 VDD VSS zalvo_wldrv
XRG29 PA5 PBR3 RWLB29 VDD VSS zalvo_nand2
XRD29 RWLB29 RWL29 VDD VSS zalvo_wldrv
XWG29 PA5 PBW3 WWLB29 VDD VSS zalvo_nand2
XWD29 WWLB29 WWL29 VDD VSS zalvo_wldrv
XRG30 PA6 PBR3 RWLB30 VDD VSS zalvo_nand2
XRD30 RWLB30 RWL30 VDD VSS zalvo_wldrv
XWG30 PA6 PBW3 WWLB30 VDD VSS zalvo_nand2
XWD30 WWLB30 WWL30 VDD VSS zalvo_wldrv
XRG31 PA7 PBR3 RWLB31 VDD VSS zalvo_nand2
XRD31 RWLB31 RWL31 VDD VSS zalvo_wldrv
XWG31 PA7 PBW3 WWLB31 VDD VSS zalvo_nand2
XWD31 WWLB31 WWL31 VDD VSS zalvo_wldrv
XRG32 PA0 PBR4 RWLB32 VDD VSS zalvo_nand2
XRD32 RWLB32 RWL32 VDD VSS zalvo_wldrv
XWG32 PA0 PBW4 WWLB32 VDD VSS zalvo_nand2
XWD32 WWLB32 WWL32 VDD VSS zalvo_wldrv
XRG33 PA1 PBR4 RWLB33 VDD VSS zalvo_nand2
XRD33 RWLB33 RWL33 VDD VSS zalvo_wldrv
XWG33 PA1 PBW4 WWLB33 VDD VSS zalvo_nand2
XWD33 WWLB33 WWL33 VDD VSS zalvo_wldrv
XRG34 PA2 PBR4 RWLB34 VDD VSS zalvo_nand2
XRD34 RWLB34 RWL34 VDD VSS zalvo_wldrv
XWG34 PA2 PBW4 WWLB34 VDD VSS zalvo_nand2
XWD34 WWLB34 WWL34 VDD VSS zalvo_wldrv
XRG35 PA3 PBR4 RWLB35 VDD VSS zalvo_nand2
XRD35 RWLB35 RWL35 VDD VSS zalvo_wldrv
XWG35 PA3 PBW4 WWLB35 VDD VSS zalvo_nand2
XWD35 WWLB35 WWL35 VDD VSS zalvo_wldrv
XRG36 PA4 PBR4 RWLB36 VDD VSS zalvo_nand2
XRD36 RWLB36 RWL36 VDD VSS zalvo_wldrv
XWG36 PA4 PBW4 WWLB36 VDD VSS zalvo_nand2
XWD36 WWLB36 WWL36 VDD VSS zalvo_wldrv
XRG37 PA5 PBR4 RWLB37 VDD VSS zalvo_nand2
XRD37 RWLB37 RWL37 VDD VSS zalvo_wldrv
XWG37 PA5 PBW4 WWLB37 VDD VSS zalvo_nand2
XWD37 WWLB37 WWL37 VDD VSS zalvo_wldrv
XRG38 PA6 PBR4 RWLB38 VDD VSS zalvo_nand2
XRD38 RWLB38 RWL38 VDD VSS zalvo_wldrv
XWG38 PA6 PBW4 WWLB38 VDD VSS zalvo_nand2
XWD38 WWLB38 WWL38 VDD VSS zalvo_wldrv
XRG39 PA7 PBR4 RWLB39 VDD VSS zalvo_nand2
XRD39 RWLB39 RWL39 VDD VSS zalvo_wldrv
XWG39 PA7 PBW4 WWLB39 VDD VSS zalvo_nand2
XWD39 WWLB39 WWL39 VDD VSS zalvo_wldrv
XRG40 PA0 PBR5 RWLB40 VDD VSS zalvo_nand2
XRD40 RWLB40 RWL40 VDD VSS zalvo_wldrv
XWG40 PA0 PBW5 WWLB40 VDD VSS zalvo_nand2
XWD40 WWLB40 WWL40 VDD VSS zalvo_wldrv
XRG41 PA1 PBR5 RWLB41 VDD VSS zalvo_nand2
XRD41 RWLB41 RWL41 VDD VSS zalvo_wldrv
XWG41 PA1 PBW5 WWLB41 VDD VSS zalvo_nand2
XWD41 WWLB41 WWL41 VDD VSS zalvo_wldrv
XRG42 PA2 PBR5 RWLB42 VDD VSS zalvo_nand2
XRD42 RWLB42 RWL42 VDD VSS zalvo_wldrv
XWG42 PA2 PBW5 WWLB42 VDD VSS zalvo_nand2
XWD42 WWLB42 WWL42 VDD VSS zalvo_wldrv
XRG43 PA3 PBR5 RWLB43 VDD VSS zalvo_nand2
XRD43 RWLB43 RWL43 VDD VSS zalvo_wldrv
XWG43 PA3 PBW5 WWLB43 VDD VSS zalvo_nand2
XWD43 WWLB43 WWL43 VDD VSS zalvo_wldrv
XRG44 PA4 PBR5 RWLB44 VDD VSS zalvo_nand2
XRD44 RWLB44 RWL44 VDD VSS zalvo_wldrv
XWG44 PA4 PBW5 WWLB44 VDD VSS zalvo_nand2
XWD44 WWLB44 WWL44 VDD VSS zalvo_wldrv
XRG45 PA5 PBR5 RWLB45 VDD VSS zalvo_nand2
XRD45 RWLB45 RWL45 VDD VSS zalvo_wldrv
XWG45 PA5 PBW5 WWLB45 VDD VSS zalvo_nand2
XWD45 WWLB45 WWL45 VDD VSS zalvo_wldrv
XRG46 PA6 PBR5 RWLB46 VDD VSS zalvo_nand2
XRD46 RWLB46 RWL46 VDD VSS zalvo_wldrv
XWG46 PA6 PBW5 WWLB46 VDD VSS zalvo_nand2
XWD46 WWLB46 WWL46 VDD VSS zalvo_wldrv
XRG47 PA7 PBR5 RWLB47 VDD VSS zalvo_nand2
XRD47 RWLB47 RWL47 VDD VSS zalvo_wldrv
XWG47 PA7 PBW5 WWLB47 VDD VSS zalvo_nand2
XWD47 WWLB47 WWL47 VDD VSS zalvo_wldrv
XRG48 PA0 PBR6 RWLB48 VDD VSS zalvo_nand2
XRD48 RWLB48 RWL48 VDD VSS zalvo_wldrv
XWG48 PA0 PBW6 WWLB48 VDD VSS zalvo_nand2
XWD48 WWLB48 WWL48 VDD VSS zalvo_wldrv
XRG49 PA1 PBR6 RWLB49 VDD VSS zalvo_nand2
XRD49 RWLB49 RWL49 VDD VSS zalvo_wldrv
XWG49 PA1 PBW6 WWLB49 VDD VSS zalvo_nand2
XWD49 WWLB49 WWL49 VDD VSS zalvo_wldrv
XRG50 PA2 PBR6 RWLB50 VDD VSS zalvo_nand2
XRD50 RWLB50 RWL50 VDD VSS zalvo_wldrv
XWG50 PA2 PBW6 WWLB50 VDD VSS zalvo_nand2
XWD50 WWLB50 WWL50 VDD VSS zalvo_wldrv
XRG51 PA3 PBR6 RWLB51 VDD VSS zalvo_nand2
XRD51 RWLB51 RWL51 VDD VSS zalvo_wldrv
XWG51 PA3 PBW6 WWLB51 VDD VSS zalvo_nand2
XWD51 WWLB51 WWL51 VDD VSS zalvo_wldrv
XRG52 PA4 PBR6 RWLB52 VDD VSS zalvo_nand2
XRD52 RWLB52 RWL52 VDD VSS zalvo_wldrv
XWG52 PA4 PBW6 WWLB52 VDD VSS zalvo_nand2
XWD52 WWLB52 WWL52 VDD VSS zalvo_wldrv
XRG53 PA5 PBR6 RWLB53 VDD VSS zalvo_nand2
XRD53 RWLB53 RWL53 VDD VSS zalvo_wldrv
XWG53 PA5 PBW6 WWLB53 VDD VSS zalvo_nand2
XWD53 WWLB53 WWL53 VDD VSS zalvo_wldrv
XRG54 PA6 PBR6 RWLB54 VDD VSS zalvo_nand2
XRD54 RWLB54 RWL54 VDD VSS zalvo_wldrv
XWG54 PA6 PBW6 WWLB54 VDD VSS zalvo_nand2
XWD54 WWLB54 WWL54 VDD VSS zalvo_wldrv
XRG55 PA7 PBR6 RWLB55 VDD VSS zalvo_nand2
XRD55 RWLB55 RWL55 VDD VSS zalvo_wldrv
XWG55 PA7 PBW6 WWLB55 VDD VSS zalvo_nand2
XWD55 WWLB55 WWL55 VDD VSS zalvo_wldrv
XRG56 PA0 PBR7 RWLB56 VDD VSS zalvo_nand2
XRD56 RWLB56 RWL56 VDD VSS zalvo_wldrv
XWG56 PA0 PBW7 WWLB56 VDD VSS zalvo_nand2
XWD56 WWLB56 WWL56 VDD VSS zalvo_wldrv
XRG57 PA1 PBR7 RWLB57 VDD VSS zalvo_nand2
XRD57 RWLB57 RWL57 VDD VSS zalvo_wldrv
XWG57 PA1 PBW7 WWLB57 VDD VSS zalvo_nand2
XWD57 WWLB57 WWL57 VDD VSS zalvo_wldrv
XRG58 PA2 PBR7 RWLB58 VDD VSS zalvo_nand2
XRD58 RWLB58 RWL58 VDD VSS zalvo_wldrv
XWG58 PA2 PBW7 WWLB58 VDD VSS zalvo_nand2
XWD58 WWLB58 WWL58 VDD VSS zalvo_wldrv
XRG59 PA3 PBR7 RWLB59 VDD VSS zalvo_nand2
XRD59 RWLB59 RWL59 VDD VSS zalvo_wldrv
XWG59 PA3 PBW7 WWLB59 VDD VSS zalvo_nand2
XWD59 WWLB59 WWL59 VDD VSS zalvo_wldrv
XRG60 PA4 PBR7 RWLB60 VDD VSS zalvo_nand2
XRD60 RWLB60 RWL60 VDD VSS zalvo_wldrv
XWG60 PA4 PBW7 WWLB60 VDD VSS zalvo_nand2
XWD60 WWLB60 WWL60 VDD VSS zalvo_wldrv
XRG61 PA5 PBR7 RWLB61 VDD VSS zalvo_nand2
XRD61 RWLB61 RWL61 VDD VSS zalvo_wldrv
XWG61 PA5 PBW7 WWLB61 VDD VSS zalvo_nand2
XWD61 WWLB61 WWL61 VDD VSS zalvo_wldrv
XRG62 PA6 PBR7 RWLB62 VDD VSS zalvo_nand2
XRD62 RWLB62 RWL62 VDD VSS zalvo_wldrv
XWG62 PA6 PBW7 WWLB62 VDD VSS zalvo_nand2
XWD62 WWLB62 WWL62 VDD VSS zalvo_wldrv
XRG63 PA7 PBR7 RWLB63 VDD VSS zalvo_nand2
XRD63 RWLB63 RWL63 VDD VSS zalvo_wldrv
XWG63 PA7 PBW7 WWLB63 VDD VSS zalvo_nand2
XWD63 WWLB63 WWL63 VDD VSS zalvo_wldrv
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

.subckt zalvo_sram_64x32 CLK CE WE ADDR[5] ADDR[4] ADDR[3] ADDR[2] ADDR[1] ADDR[0] DIN[31] DIN[30] DIN[29] DIN[28] DIN[27] DIN[26] DIN[25] DIN[24] DIN[23] DIN[22] DIN[21] DIN[20] DIN[19] DIN[18] DIN[17] DIN[16] DIN[15] DIN[14] DIN[13] DIN[12] DIN[11] DIN[10] DIN[9] DIN[8] DIN[7] DIN[6] DIN[5] DIN[4] DIN[3] DIN[2] DIN[1] DIN[0] DOUT[31] DOUT[30] DOUT[29] DOUT[28] DOUT[27] DOUT[26] DOUT[25] DOUT[24] DOUT[23] DOUT[22] DOUT[21] DOUT[20] DOUT[19] DOUT[18] DOUT[17] DOUT[16] DOUT[15] DOUT[14] DOUT[13] DOUT[12] DOUT[11] DOUT[10] DOUT[9] DOUT[8] DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] VDD VSS
XCTRL CLK CE WE SAEB CKI CKB PREB ENR ENW RDEN WEN0 WEN1 WEN2 WEN3 VDD VSS zalvo_ctrl
XDEC ADDR[0] ADDR[1] ADDR[2] ADDR[3] ADDR[4] ADDR[5] CKI CKB ENR ENW R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 VDD VSS zalvo_decoder
XSL0 WBL0 WBLB0 RBL0 SOUT0 WBL1 WBLB1 RBL1 SOUT1 WBL2 WBLB2 RBL2 SOUT2 WBL3 WBLB3 RBL3 SOUT3 WBL4 WBLB4 RBL4 SOUT4 WBL5 WBLB5 RBL5 SOUT5 WBL6 WBLB6 RBL6 SOUT6 WBL7 WBLB7 RBL7 SOUT7 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 PREB VDD VSS zalvo_slice64x8
XSL1 WBL8 WBLB8 RBL8 SOUT8 WBL9 WBLB9 RBL9 SOUT9 WBL10 WBLB10 RBL10 SOUT10 WBL11 WBLB11 RBL11 SOUT11 WBL12 WBLB12 RBL12 SOUT12 WBL13 WBLB13 RBL13 SOUT13 WBL14 WBLB14 RBL14 SOUT14 WBL15 WBLB15 RBL15 SOUT15 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 PREB VDD VSS zalvo_slice64x8
XSL2 WBL16 WBLB16 RBL16 SOUT16 WBL17 WBLB17 RBL17 SOUT17 WBL18 WBLB18 RBL18 SOUT18 WBL19 WBLB19 RBL19 SOUT19 WBL20 WBLB20 RBL20 SOUT20 WBL21 WBLB21 RBL21 SOUT21 WBL22 WBLB22 RBL22 SOUT22 WBL23 WBLB23 RBL23 SOUT23 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 PREB VDD VSS zalvo_slice64x8
XSL3 WBL24 WBLB24 RBL24 SOUT24 WBL25 WBLB25 RBL25 SOUT25 WBL26 WBLB26 RBL26 SOUT26 WBL27 WBLB27 RBL27 SOUT27 WBL28 WBLB28 RBL28 SOUT28 WBL29 WBLB29 RBL29 SOUT29 WBL30 WBLB30 RBL30 SOUT30 WBL31 WBLB31 RBL31 SOUT31 W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 PREB VDD VSS zalvo_slice64x8
XREP W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24 W25 W26 W27 W28 W29 W30 W31 W32 W33 W34 W35 W36 W37 W38 W39 W40 W41 W42 W43 W44 W45 W46 W47 W48 W49 W50 W51 W52 W53 W54 W55 W56 W57 W58 W59 W60 W61 W62 W63 R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 R16 R17 R18 R19 R20 R21 R22 R23 R24 R25 R26 R27 R28 R29 R30 R31 R32 R33 R34 R35 R36 R37 R38 R39 R40 R41 R42 R43 R44 R45 R46 R47 R48 R49 R50 R51 R52 R53 R54 R55 R56 R57 R58 R59 R60 R61 R62 R63 RBLR PREB RDEN SAE SAEB VDD VSS zalvo_replica64
XIO0 DIN[0] WEN0 CKI CKB SAE SAEB SOUT0 WBL0 WBLB0 DOUT[0] VDD VSS zalvo_bitio
XIO1 DIN[1] WEN0 CKI CKB SAE SAEB SOUT1 WBL1 WBLB1 DOUT[1] VDD VSS zalvo_bitio
XIO2 DIN[2] WEN0 CKI CKB SAE SAEB SOUT2 WBL2 WBLB2 DOUT[2] VDD VSS zalvo_bitio
XIO3 DIN[3] WEN0 CKI CKB SAE SAEB SOUT3 WBL3 WBLB3 DOUT[3] VDD VSS zalvo_bitio
XIO4 DIN[4] WEN0 CKI CKB SAE SAEB SOUT4 WBL4 WBLB4 DOUT[4] VDD VSS zalvo_bitio
XIO5 DIN[5] WEN0 CKI CKB SAE SAEB SOUT5 WBL5 WBLB5 DOUT[5] VDD VSS zalvo_bitio
XIO6 DIN[6] WEN0 CKI CKB SAE SAEB SOUT6 WBL6 WBLB6 DOUT[6] VDD VSS zalvo_bitio
XIO7 DIN[7] WEN0 CKI CKB SAE SAEB SOUT7 WBL7 WBLB7 DOUT[7] VDD VSS zalvo_bitio
XIO8 DIN[8] WEN1 CKI CKB SAE SAEB SOUT8 WBL8 WBLB8 DOUT[8] VDD VSS zalvo_bitio
XIO9 DIN[9] WEN1 CKI CKB SAE SAEB SOUT9 WBL9 WBLB9 DOUT[9] VDD VSS zalvo_bitio
XIO10 DIN[10] WEN1 CKI CKB SAE SAEB SOUT10 WBL10 WBLB10 DOUT[10] VDD VSS zalvo_bitio
XIO11 DIN[11] WEN1 CKI CKB SAE SAEB SOUT11 WBL11 WBLB11 DOUT[11] VDD VSS zalvo_bitio
XIO12 DIN[12] WEN1 CKI CKB SAE SAEB SOUT12 WBL12 WBLB12 DOUT[12] VDD VSS zalvo_bitio
XIO13 DIN[13] WEN1 CKI CKB SAE SAEB SOUT13 WBL13 WBLB13 DOUT[13] VDD VSS zalvo_bitio
XIO14 DIN[14] WEN1 CKI CKB SAE SAEB SOUT14 WBL14 WBLB14 DOUT[14] VDD VSS zalvo_bitio
XIO15 DIN[15] WEN1 CKI CKB SAE SAEB SOUT15 WBL15 WBLB15 DOUT[15] VDD VSS zalvo_bitio
XIO16 DIN[16] WEN2 CKI CKB SAE SAEB SOUT16 WBL16 WBLB16 DOUT[16] VDD VSS zalvo_bitio
XIO17 DIN[17] WEN2 CKI CKB SAE SAEB SOUT17 WBL17 WBLB17 DOUT[17] VDD VSS zalvo_bitio
XIO18 DIN[18] WEN2 CKI CKB SAE SAEB SOUT18 WBL18 WBLB18 DOUT[18] VDD VSS zalvo_bitio
XIO19 DIN[19] WEN2 CKI CKB SAE SAEB SOUT19 WBL19 WBLB19 DOUT[19] VDD VSS zalvo_bitio
XIO20 DIN[20] WEN2 CKI CKB SAE SAEB SOUT20 WBL20 WBLB20 DOUT[20] VDD VSS zalvo_bitio
XIO21 DIN[21] WEN2 CKI CKB SAE SAEB SOUT21 WBL21 WBLB21 DOUT[21] VDD VSS zalvo_bitio
XIO22 DIN[22] WEN2 CKI CKB SAE SAEB SOUT22 WBL22 WBLB22 DOUT[22] VDD VSS zalvo_bitio
XIO23 DIN[23] WEN2 CKI CKB SAE SAEB SOUT23 WBL23 WBLB23 DOUT[23] VDD VSS zalvo_bitio
XIO24 DIN[24] WEN3 CKI CKB SAE SAEB SOUT24 WBL24 WBLB24 DOUT[24] VDD VSS zalvo_bitio
XIO25 DIN[25] WEN3 CKI CKB SAE SAEB SOUT25 WBL25 WBLB25 DOUT[25] VDD VSS zalvo_bitio
XIO26 DIN[26] WEN3 CKI CKB SAE SAEB SOUT26 WBL26 WBLB26 DOUT[26] VDD VSS zalvo_bitio
XIO27 DIN[27] WEN3 CKI CKB SAE SAEB SOUT27 WBL27 WBLB27 DOUT[27] VDD VSS zalvo_bitio
XIO28 DIN[28] WEN3 CKI CKB SAE SAEB SOUT28 WBL28 WBLB28 DOUT[28] VDD VSS zalvo_bitio
XIO29 DIN[29] WEN3 CKI CKB SAE SAEB SOUT29 WBL29 WBLB29 DOUT[29] VDD VSS zalvo_bitio
XIO30 DIN[30] WEN3 CKI CKB SAE SAEB SOUT30 WBL30 WBLB30 DOUT[30] VDD VSS zalvo_bitio
XIO31 DIN[31] WEN3 CKI CKB SAE SAEB SOUT31 WBL31 WBLB31 DOUT[31] VDD VSS zalvo_bitio
.ends zalvo_sram_64x32
