* comments only, no .subckt
* gs_case A Y VDD VSS VNW VSUB
