* gs_nlatch_nand2_x1 NMOS-like n-latch with NAND2
* NMOS-like n-latch of 'Development of a Cell Library for High-Speed Digital CMOS Circuits',
* section 'N-Latch NMOS-Like with two-input NAND logic', built as its section 'NMOS-like blocks'
* describes. Q is NAND(A, B) while CLK is high, with a ratioed high level, and holds while CLK is
* low. Two series NMOS at 0.30 um take the place of the thesis's long-channel NMOS, because every
* device here has l=0.13u. A and B must not fall while CLK is low.
.subckt gs_nlatch_nand2_x1 A B CLK Q VDD VSS VNW VSUB
*@ clock CLK
*@ stage hold n-latch Q
*@ dynamic Q
*@ load Q 1.0f
MP1 Q A VDD VNW sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MP2 Q B VDD VNW sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MN1 Q CLK N1 VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 N1 CLK VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
