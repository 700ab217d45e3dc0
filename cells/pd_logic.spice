* amroc PD inverter
.subckt pd_logic VDDA VSSA PD PDB
* 5 V inverter, PD comes in at VDDA level
XMP1 PDB PD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMN1 PDB PD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends pd_logic
