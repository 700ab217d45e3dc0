* The cells of bench tempco
* amroc_core, extracted by Magic
.subckt amroc_core VDDA VSSA PD VREF OTA_OUT VG
.ends
