amroc model bench: VREF, VTS and supply current over temperature at each supply
* Written out by benches/model.py, which fills the @...@ fields: the kit header, the circuit
* (the transistors of the macro, or the Verilog-A model), the supplies and PD's level.
.include @HEADER@
@CIRCUIT@

VDD VDDA 0 2.0
VPD PD 0 0
* trim code 1000 through 1 kohm
RT3 TRIM3 VDDA 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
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
set wr_singlescale
set wr_vecnames
foreach vdd @VDDS@
  alter VDD dc = $vdd
  alter VPD dc = @PD@
  * the operating point at the corner's temperature comes first: a zero-current state shows here
  op
  let vref_op = v(VREF)
  echo "op vdd $vdd vref $&vref_op"
  dc temp @TEMPS@
  let vref = v(VREF)
  let idd = -i(VDD)
  let vts = v(VTS)
  wrdata @OUT@_$vdd vref idd vts
end
.endc
.end
