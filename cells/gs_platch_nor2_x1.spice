* gs_platch_nor2_x1 NMOS-like p-latch with NOR2
* NMOS-like p-latch of 'Development of a Cell Library for High-Speed Digital CMOS Circuits',
* section 'P-Latch NMOS-Like with two-input NOR logic', built as its section 'NMOS-like blocks'
* describes. Q is NOR(A, B) while CLK is low, with a ratioed low level, and holds while CLK is
* high. A and B must not rise while CLK is high.
.subckt gs_platch_nor2_x1 A B CLK Q VDD VSS VNW VSUB
*@ clock CLK
*@ stage hold p-latch Q
*@ dynamic Q
*@ load Q 1.0f
MP1 Q CLK VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 Q A VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MN2 Q B VSS VSUB sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
.ends
