amroc model bench: wake-up from PD, and from VDDA ramps of 1 us and 1 ms
* Written out by benches/model.py, which fills the @...@ fields: the kit header, the circuit
* (the transistors of the macro, or the Verilog-A model) and the mode. The sources, load and
* event times are those of the sign-off benches wake_pd, ramp_1us and ramp_1ms.
.include @HEADER@
@CIRCUIT@
* @MODE_TEXT@
@SOURCES@
RPD PDSRC PD 1k
* trim code 1000 through 1 kohm
RT3 TRIM3 VDDA 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
* RDY drives a level shifter's input; VTS sees the ADC's channel switch, open between samples
CRDY RDY 0 50f
CTS VTS 0 0.1p

.save v(VREF) v(VDDA) v(RDY)
.control
@PRE@
set num_threads=1
@TRAN@
set wr_singlescale
set wr_vecnames
let vref = v(VREF)
let vdda = v(VDDA)
let rdy = v(RDY)
wrdata @OUT@ vref vdda rdy
.endc
.end
