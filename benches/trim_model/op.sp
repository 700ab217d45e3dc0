amroc trim model bench: the model's VREF at code 1000, the TRIM pins tied by sources
* Written out by benches/trim_model.py, which fills the @...@ fields: the typical corner's card
* from the model's parameter table, the compiled model and the supply.
@CARD@
NDUT VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 @MODEL@

VDD VDDA 0 @VDDA@
VPD PDSRC 0 0
RPD PDSRC PD 1k
* code 1000 through 1 kohm
VT3 T3 0 @VDDA@
VT2 T2 0 0
VT1 T1 0 0
VT0 T0 0 0
RT3 T3 TRIM3 1k
RT2 T2 TRIM2 1k
RT1 T1 TRIM1 1k
RT0 T0 TRIM0 1k
CL VREF 0 5p
* RDY drives a level shifter's input; VTS sees the ADC's channel switch, open between samples
CRDY RDY 0 50f
CTS VTS 0 0.1p

.temp @TEMP@
.options reltol=1e-6
.control
pre_osdi @OSDI@
op
let vref_op = v(VREF)
echo "op code 1000 vref $&vref_op"
.endc
.end
