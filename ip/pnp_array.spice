* GLOV PNP array and mirror legs
.subckt pnp_array VDD VSS PG PC NA NB NE2 N3

* Array map, row by row from the top (1, 2, 3 = groups, D = dummy).
* Groups 1 and 3 sit on the two diagonals of the centre, so all three
* groups share the array centre as their centroid.
*   D D D D D D
*   D 2 2 2 2 D
*   D 2 1 3 2 D
*   D 2 3 1 2 D
*   D 2 2 2 2 D
*   D D D D D D

* group 1
xq_r2c2 VSS VSS NA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r3c3 VSS VSS NA sky130_fd_pr__pnp_05v5_W3p40L3p40

* group 2
xq_r1c1 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r1c2 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r1c3 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r1c4 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r2c1 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r2c4 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r3c1 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r3c4 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r4c1 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r4c2 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r4c3 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r4c4 VSS VSS NE2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* group 3
xq_r2c3 VSS VSS N3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r3c2 VSS VSS N3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring
xq_r0c0 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r0c1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r0c2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r0c3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r0c4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r0c5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r1c0 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r1c5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r2c0 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r2c5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r3c0 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r3c5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r4c0 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r4c5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r5c0 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r5c1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r5c2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r5c3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r5c4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xq_r5c5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

* M1 leg
xm1a X1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.13 % M1 to M2 at tt
xm1b X1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.13 % M1 to M2 at tt
xc1a NA PC X1 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low Vth for PC headroom at 1.62 V
xc1b NA PC X1 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low Vth for PC headroom at 1.62 V

* M2 leg
xm2a X2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.13 % M1 to M2 at tt
xm2b X2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.13 % M1 to M2 at tt
xc2a NB PC X2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low Vth for PC headroom at 1.62 V
xc2b NB PC X2 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low Vth for PC headroom at 1.62 V

* M3 leg
xm3 X3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ one finger, half of M1
xc3 N3 PC X3 VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low Vth for PC headroom at 1.62 V

.ends pnp_array
