* gs_t_ndyn_bad n-dynamic inverter with a wrong stage annotation
* The stage is annotated n-latch on purpose; the chain check must refuse it.
.subckt gs_t_ndyn_bad A CLK Y VDD VSS VNW VSUB
*@ clock CLK
*@ stage evaluate n-latch Y
*@ dynamic Y
MP1 Y CLK VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 Y A N1 VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN2 N1 CLK VSS VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
