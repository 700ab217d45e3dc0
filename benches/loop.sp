amroc OTA loop gain, Tian's probe at OTA_OUT -> VG
* PD low; VREF load: 5 pF and a 1 pF gate pair
VDD VDDA 0 {vdd}
VPD PDSRC 0 0
RPD PDSRC PD 1k
* the core sits at xdut.xcore, as in every other bench
.subckt loop_dut VDDA VSSA PD VREF RDY OUT VG
XCORE VDDA VSSA PD VREF RDY VTS OUT VG TRIM3 TRIM2 TRIM1 TRIM0 amroc_core
* trim code 1000 through 1 kohm
RT3 TRIM3 VDDA 1k
RT2 TRIM2 VSSA 1k
RT1 TRIM1 VSSA 1k
RT0 TRIM0 VSSA 1k
.ends loop_dut
XDUT VDDA 0 PD VREF RDY OUT VG loop_dut
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
* RDY drives a level shifter's input
CRDY RDY 0 50f

* probe: 0 V in series, 0 A into OUT; the DC loop stays closed
VI VG OUT dc 0 ac 1
II 0 OUT dc 0 ac 0

.control
save v(VREF) v(OUT) v(VG) vi#branch
op
* a zero-current solution shows here
let vref = v(VREF)
echo "vref = $&vref"

* run 1: voltage injection; run 2: current injection
ac dec 40 1 100meg
alter vi acmag=0
alter ii acmag=1
ac dec 40 1 100meg

* Tv = -v(OUT)/v(VG); Ti = current into the OUT side / current into the VG side
* T = (Tv Ti - 1)/(Tv + Ti + 2), large and positive at low frequency
let tv = -ac1.v(OUT)/ac1.v(VG)
let ti = -(1 + ac2.vi#branch)/ac2.vi#branch
let t = (tv*ti - 1)/(tv + ti + 2)
let tre = real(t)
let tim = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tre tim

.endc
.end
