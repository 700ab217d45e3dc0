amroc model bench: VREF at several trim codes, 27 C
* Written out by benches/model.py, which fills the @...@ fields: the kit header, the circuit
* (the transistors of the macro, or the Verilog-A model), the supply and one block of lines a code.
.include @HEADER@
@CIRCUIT@

VDD VDDA 0 @VDD@
VPD PD 0 0
* trim bits from sources through 1 kohm, set code by code below
VT3 TS3 0 0
VT2 TS2 0 0
VT1 TS1 0 0
VT0 TS0 0 0
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k
* load: 5 pF and the ADC buffer's 1 pF gate pair, as on the sign-off benches
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
* RDY drives a level shifter's input; VTS sees the ADC's channel switch, open between samples
CRDY RDY 0 50f
CTS VTS 0 0.1p

.control
@PRE@
set num_threads=1
@CODES@
.endc
.end
