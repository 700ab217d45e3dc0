* amroc core
.subckt amroc_core VDDA VSSA PD VREF RDY VTS OTA_OUT VG TRIM3 TRIM2 TRIM1 TRIM0
XLOGIC VDDA VSSA PD PDB pd_logic
XMIR   VDDA VSSA PDB VG VCAS VA VB VREF NB S VTS mirror
XOTA   VDDA VSSA PD VB VA OTA_OUT NB LG ota
* N2 keeps the name it had inside the start-up, under which the benches probe it
XSU    VDDA VSSA PD PDB VG VCAS NB S VREF LG XSU_N2 startup
XRDY   VDDA VSSA PD PDB VG VCAS NB XSU_N2 VREF VA RDY rdy
XPNP   VSSA VA E2 VTS pnp_array
XRES   VSSA VA VB E2 VREF TRIM3 TRIM2 TRIM1 TRIM0 res_array
* no wire loads here: the rows run on the extracted layout (layout/amroc_core.py)
.ends amroc_core
