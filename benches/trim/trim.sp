amroc trim search: the test procedure, every code, and the switches' drift
* Written out by benches/trim.py, which fills the @...@ fields: the kit header, the macro's
* transistors, the test conditions and the corner's. One run keeps its mismatch throughout; the
* codes and the drift are DC sweeps of the code source, each point starting from the last.
.include @HEADER@
@CIRCUIT@

VDD VDDA 0 @VTEST@
VPD PD 0 0
* the tester's code source; its bits drive the TRIM pins at VDDA level through 1 kohm
VCODE CODE 0 8
BT3 TS3 0 V = V(VDDA) * floor((V(CODE) + 0.5) / 8)
BT2 TS2 0 V = V(VDDA) * (floor((V(CODE) + 0.5) / 4) - 2 * floor((V(CODE) + 0.5) / 8))
BT1 TS1 0 V = V(VDDA) * (floor((V(CODE) + 0.5) / 2) - 2 * floor((V(CODE) + 0.5) / 4))
BT0 TS0 0 V = V(VDDA) * (floor(V(CODE) + 0.5) - 2 * floor((V(CODE) + 0.5) / 2))
RT3 TS3 TRIM3 1k
RT2 TS2 TRIM2 1k
RT1 TS1 TRIM1 1k
RT0 TS0 TRIM0 1k
* load: 5 pF and the ADC buffer's 1 pF gate pair, as on the sign-off benches
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
* RDY drives a level shifter's input
CRDY RDY 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* test procedure: measure at code 1000, 27 C and 3.3 V
dc temp @TTEST@ @TTEST@ 1
let vfirst = v(VREF)
set vfirst = "$&vfirst"

* compute the code, clamped to 0000..1111
let code = 8 + floor((vfirst - @TARGET@) / @STEP@ + 0.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
set code = "$&code"

* write it and measure again
alter VCODE dc = $code
dc temp @TTEST@ @TTEST@ 1
let vtrim = v(VREF)
echo procedure vfirst $vfirst code $code vtrim $&vtrim

* every code at the corner's supply and temperature
alter VDD dc = @VDD@
dc VCODE 0 15 1 temp @TEMP@ @TEMP@ 1
let vref = v(VREF)
echo codes $&vref

* a mismatch sample ends here
@SAMPLE@
if $?sample
  quit
end

* the chosen code over temperature at the test supply
alter VDD dc = @VTEST@
alter VCODE dc = $code
dc temp @TEMPS@
let vref = v(VREF)
wrdata trimmed_tempco vref

* codes 0000 and 1111 at the trim point, then at -40 and 105 C at each end of the supply
alter VDD dc = @VTEST@
dc VCODE 0 15 15 temp @TTEST@ @TTEST@ 1
let vref = v(VREF)
echo drift vdd @VTEST@ temps @TTEST@ $&vref
alter VDD dc = @VLOW@
dc VCODE 0 15 15 temp @TLOW@ @THIGH@ @TSPAN@
let vref = v(VREF)
echo drift vdd @VLOW@ temps @TLOW@ @THIGH@ $&vref
alter VDD dc = @VHIGH@
dc VCODE 0 15 15 temp @TLOW@ @THIGH@ @TSPAN@
let vref = v(VREF)
echo drift vdd @VHIGH@ temps @TLOW@ @THIGH@ $&vref
.endc
.end
