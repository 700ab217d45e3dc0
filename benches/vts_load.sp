amroc VTS sampled by the ADC: 5 pF switched on from 0 V and from VDDA
.include cells/amroc.spice
.param tpd=5u
.param tfirst=40u
.param tsecond=80u
.param tsample=30u

* supply settled, PD falls at tpd through 1 kohm with a 10 ns edge
VDD VDDA 0 {vdd}
VPD PDSRC 0 pwl(0 {vdd} {tpd} {vdd} {tpd+10n} 0)
RPD PDSRC PD 1k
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

* the ADC's temperature channel: a 5 pF sampling capacitor behind a 1 kohm channel switch,
* precharged to 0 V before the first sample and to VDDA before the second
CS VTSC 0 5p
SCH VTS VTSC CHON 0 adcsw
SPR VTSC PRE PRON 0 adcsw
.model adcsw sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
VPRE PRE 0 pwl(0 0 {tfirst+10u} 0 {tfirst+10.01u} {vdd})
VCHON CHON 0 pwl(0 0 {tfirst} 0 {tfirst+10n} 1 {tfirst+tsample} 1 {tfirst+tsample+10n} 0
+ {tsecond} 0 {tsecond+10n} 1)
VPRON PRON 0 pwl(0 1 {tfirst-10n} 1 {tfirst} 0 {tfirst+tsample+20n} 0 {tfirst+tsample+30n} 1
+ {tsecond-10n} 1 {tsecond} 0)

.save v(VREF) v(VTS) v(VTSC)
.control
tran 20n 110u 0 50n
set filetype=ascii
write vts_load.raw
.endc
.end
