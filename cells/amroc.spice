* amroc macro top
.subckt amroc VDDA VSSA PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0
* the OTA drives the mirror gates
XCORE VDDA VSSA PD VREF RDY VTS LOOP LOOP TRIM3 TRIM2 TRIM1 TRIM0 amroc_core
.ends amroc
