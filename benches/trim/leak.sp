amroc trim switches: leakage when off, 105 C
* Written out by benches/trim.py, which fills the @...@ fields: the kit header and one switch a
* segment, sized as in cells/res_array.spice, with its segment's voltage at code 0000 across it.
.include @HEADER@

@SWITCHES@

.control
set num_threads=1
dc temp 105 105 1
@PRINTS@
.endc
.end
