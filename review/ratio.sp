amroc VREF over temperature with R1a and R1b scaled, from a working operating point, PD low
* r1_scale multiplies the resistance of every unit of R1a and R1b: both resistors of the kit's
* res_high_po (head and body) are altered by their scale, which keeps the body's tc1 and tc2.
* The alter reaches devices by their schematic names: run with signoff sim --schematic.
.include cells/amroc.spice
.param r1_scale=1

VDD VDDA 0 {vdd}
VPD PD 0 0
XDUT VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 amroc
* trim code 1000 through 1 kohm
RT3 TRIM3 VDDA 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* load: 5 pF and the ADC buffer's 1 pF gate pair
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
* RDY drives a level shifter's input
CRDY RDY 0 50f

* carries r1_scale into .control
VSCALE NSCALE 0 {r1_scale}
RSCALE NSCALE 0 1k

.control
let scale = @vscale[dc]
* R1a: units 01 to 141; R1b: 01 to 137 (cells/res_array.spice)
let k = 1
while k <= 141
  if k < 10
    set unit = xdut.xcore.xres.xr1a_0$&k
  else
    set unit = xdut.xcore.xres.xr1a_$&k
  end
  alter @r.{$unit}.rhead[scale] = $&scale
  alter @r.{$unit}.rbody[scale] = $&scale
  let k = k + 1
end
let k = 1
while k <= 137
  if k < 10
    set unit = xdut.xcore.xres.xr1b_0$&k
  else
    set unit = xdut.xcore.xres.xr1b_$&k
  end
  alter @r.{$unit}.rhead[scale] = $&scale
  alter @r.{$unit}.rbody[scale] = $&scale
  let k = k + 1
end
* solve the operating point at the corner's temperature first: the sweep must start from the
* working state
op
let vref_op = v(VREF)
let scale_r1a_01 = @r.xdut.xcore.xres.xr1a_01.rbody[scale]
let scale_r1b_134 = @r.xdut.xcore.xres.xr1b_134.rhead[scale]
print vref_op scale_r1a_01 scale_r1b_134
set wr_singlescale
set wr_vecnames
wrdata op.dat vref_op
dc temp -40 105 1
let vref = v(VREF)
wrdata ratio.dat vref
.endc
.end
