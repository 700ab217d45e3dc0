amroc trim model bench: the trim register through d_cosim driving the model's TRIM pins
* Written out by benches/trim_model.py, which fills the @...@ fields: the typical corner's card
* from the model's parameter table, the compiled model and register, the supply and the
* loader's waveforms (reset, then each code 0000 to 1111 in turn).
@CARD@
NDUT VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 @MODEL@

* supply from zero in 1 us, PD low
VDD VDDA 0 pwl(0 0 1u @VDDA@)
VPD PDSRC 0 0
RPD PDSRC PD 1k
CL VREF 0 5p
* RDY drives a level shifter's input; VTS sees the ADC's channel switch, open between samples
CRDY RDY 0 50f
CTS VTS 0 0.1p

* option-byte loader: 0 to VDDA, 5 ns edges
VCLK CLK 0 pwl(@CLK@)
VRST RST_N 0 pwl(@RST_N@)
VLOAD LOAD 0 pwl(@LOAD@)
VD3 DATA3 0 pwl(@DATA3@)
VD2 DATA2 0 pwl(@DATA2@)
VD1 DATA1 0 pwl(@DATA1@)
VD0 DATA0 0 pwl(@DATA0@)

* loader to logic levels
AIN [CLK RST_N LOAD DATA3 DATA2 DATA1 DATA0]
+ [CLK_D RST_N_D LOAD_D DATA3_D DATA2_D DATA1_D DATA0_D] to_logic
.model to_logic adc_bridge in_low=@IN_LOW@ in_high=@IN_HIGH@
* trim register, Icarus; first node = highest bit of each vector
AREG [CLK_D RST_N_D LOAD_D DATA3_D DATA2_D DATA1_D DATA0_D] [Q3 Q2 Q1 Q0] trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["@VVP@"]
* level shifters' stand-in: 0 to VDDA, 5 ns edges
AOUT [Q3 Q2 Q1 Q0] [T3 T2 T1 T0] to_vdda
.model to_vdda dac_bridge out_low=0 out_high=@VDDA@ t_rise=5n t_fall=5n
* TRIM pins through 1 kohm
RT3 T3 TRIM3 1k
RT2 T2 TRIM2 1k
RT1 T1 TRIM1 1k
RT0 T0 TRIM0 1k

.temp @TEMP@
.options reltol=1e-6
.save v(RDY) v(VDDA) v(VREF) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
.control
pre_osdi @OSDI@
tran 20n @STOP@ 0 50n
set wr_singlescale
set wr_vecnames
let vref = v(VREF)
let trim3 = v(TRIM3)
let trim2 = v(TRIM2)
let trim1 = v(TRIM1)
let trim0 = v(TRIM0)
wrdata @OUT@ vref trim3 trim2 trim1 trim0
.endc
.end
