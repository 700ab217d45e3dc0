* amroc core
.subckt amroc_core VDDA VSSA PD VREF OTA_OUT VG
XLOGIC VDDA VSSA PD PDB pd_logic
XMIR   VDDA VSSA PDB VG VCAS VA VB VREF NB S mirror
XOTA   VDDA VSSA PD VB VA OTA_OUT NB LG ota
XSU    VDDA VSSA PD PDB VG VCAS NB S VREF LG startup
XPNP   VSSA VA E2 pnp_array
XRES   VSSA VA VB E2 VREF res_array

* estimated wire loads until the core is drawn. VG runs over an N-well shield tied to VDDA, so
* its wire load is to VDDA: 0.3 pF to VSSA takes the PSRR at 10 kHz from 49 to 37 dB (fs_hot)
CWVG   VG   VDDA 0.3p
CWOUT  OTA_OUT VSSA 0.05p
CWCAS  VCAS VSSA 0.2p
CWVA   VA   VSSA 0.1p
CWVB   VB   VSSA 0.1p
CWREF  VREF VSSA 0.1p
.ends amroc_core
