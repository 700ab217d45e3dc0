* amroc pnp array, 2:16 common centroid, the sensor's QTS in its ring
.subckt pnp_array VSSA E1 E2 VTS
* Q1 the two centre units of a 3x6 block, Q2 the sixteen around them; W3p40 for its low IS mismatch.
* The kit ties each unit's XTI to its IS draw: Q1 alone set about 6 uV/C of the slope's spread over
* the seeds, so it is two units, and Q2 sixteen to keep 1:8
XQ1a VSSA VSSA E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1b VSSA VSSA E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2i VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2j VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2k VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2l VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2m VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2n VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2o VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2p VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* temperature sensor: one unit in the ring, outside the matched block, on a 0.5 uA mirror leg
XQTS VSSA VSSA VTS sky130_fd_pr__pnp_05v5_W3p40L3p40
* ring of 21 dummies, emitters grounded
XQD01 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD02 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD03 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD04 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD05 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD06 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD07 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD08 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD09 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD17 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD18 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD19 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD20 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD21 VSSA VSSA VSSA sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_array
