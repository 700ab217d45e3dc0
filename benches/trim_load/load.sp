amroc with its trim register: VDDA from zero, reset to 1000, then the stored code 1111
* Written out by benches/trim_load.py, which fills the @...@ fields: the kit header, the macro's
* transistors, the compiled register and the loader's waveforms.
.include @HEADER@
@CIRCUIT@

* supply from zero in 1 us, PD low through 1 kohm
VDD VDDA 0 pwl(0 0 1u @VDD@)
VPD PDSRC 0 0
RPD PDSRC PD 1k
* load: 5 pF and the ADC buffer's 1 pF gate pair, as on the sign-off benches
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
* RDY drives a level shifter's input
CRDY RDY 0 50f

* option-byte loader, 1.8 V logic with 5 ns edges: power-on reset, then one write
VCLK CLK 0 pwl(@CLK@)
VRST RST_N 0 pwl(@RST_N@)
VLOAD LOAD 0 pwl(@LOAD@)
VD3 DATA3 0 pwl(@DATA3@)
VD2 DATA2 0 pwl(@DATA2@)
VD1 DATA1 0 pwl(@DATA1@)
VD0 DATA0 0 pwl(@DATA0@)
AIN [CLK RST_N LOAD DATA3 DATA2 DATA1 DATA0]
+ [CLK_D RST_N_D LOAD_D DATA3_D DATA2_D DATA1_D DATA0_D] to_logic
.model to_logic adc_bridge in_low=0.7 in_high=1.1

* trim register, Icarus; the first node is the vector's highest bit
AREG [CLK_D RST_N_D LOAD_D DATA3_D DATA2_D DATA1_D DATA0_D] [Q3 Q2 Q1 Q0] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["@VVP@"]

* always-on level shifters: 0 to VDDA as VDDA ramps, 5 ns edges, into the TRIM pins through 1 kohm
AOUT [Q3 Q2 Q1 Q0] [L3 L2 L1 L0] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 t_rise=5n t_fall=5n
BLS3 S3 0 V = V(L3) * V(VDDA)
BLS2 S2 0 V = V(L2) * V(VDDA)
BLS1 S1 0 V = V(L1) * V(VDDA)
BLS0 S0 0 V = V(L0) * V(VDDA)
RT3 S3 TRIM3 1k
RT2 S2 TRIM2 1k
RT1 S1 TRIM1 1k
RT0 S0 TRIM0 1k

.save v(RDY) v(VREF) v(VDDA) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
.control
set num_threads=1
tran 20n @STOP@ 0 50n
set wr_singlescale
set wr_vecnames
let vref = v(VREF)
let vdda = v(VDDA)
let trim3 = v(TRIM3)
let trim2 = v(TRIM2)
let trim1 = v(TRIM1)
let trim0 = v(TRIM0)
wrdata load.dat vref vdda trim3 trim2 trim1 trim0
.endc
.end
