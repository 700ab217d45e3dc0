* amroc macro top
.subckt amroc VDDA VSSA PD VREF
* the OTA drives the mirror gates
XCORE VDDA VSSA PD VREF LOOP LOOP amroc_core
.ends amroc
