* gs_t_inv_bad inverter with a wrong stage annotation
* The stage is annotated static-noninverting on purpose; the chain check must refuse it.
.subckt gs_t_inv_bad A Y VDD VSS VNW VSUB
*@ stage invert static-noninverting Y
MP1 Y A VDD VNW sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN1 Y A VSS VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
