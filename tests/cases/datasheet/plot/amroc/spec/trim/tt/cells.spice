* The cells of bench trim
* amroc_core
.subckt pd_logic VDDA VSSA PD PDB
.ends
