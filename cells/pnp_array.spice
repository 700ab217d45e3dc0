* amroc pnp array, 1:8 common centroid
.subckt pnp_array VSSA E1 E2
* Q1 centre of the 3x3, Q2 the eight around it; W3p40 for its low IS mismatch
XQ1  VSSA VSSA E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h VSSA VSSA E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* ring of 16 dummies, emitters grounded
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
.ends pnp_array
