* multi-modulus divider
.subckt divider clk p4 p3 p2 p1 p0 reset fb vddd vssd

* clock gate
* Hold the internal clock low while reset is high, so that every flip-flop has its first two stages
* driven and needs one clear device on its output. The gate inverts, so falling edges of clk are counted.
xmp_r0a gate_u reset_late vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ static input at the supply end, wide for a short clk0 rise
xmp_r0b clk0 clk gate_u vddd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two-high nor pull-up into about 15 um of clock gate
xmn_r0a clk0 clk vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ clk0 fall about as fast as its rise
xmn_r0b clk0 reset_late vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ only holds clk0 low in reset

* release order
* Release clk0 200 to 330 ps after clk1. With p0 low, cell 0 sits with Q1 high in reset, and the release
* clocks cells 1 to 3 into the state that follows an fb edge. Cell 1 must see a full clock pulse before
* the first clk0 edge takes Q1 of cell 0 low again.
xmp_h0a reset_ramp reset vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, its slow rise sets the release delay
xmn_h0a reset_ramp reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast fall, so clk0 stops at once
xmp_h0b reset_late reset_ramp vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a sharp edge
xmn_h0b reset_late reset_ramp vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp fall into the clock gate's 8 um pfet
xmp_h0c resetn reset vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ turns the four set pfets off within a gate delay
xmn_h0c resetn reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, set pfets only
* cell 0 count flip-flop
* Keep the clock pfet next to the first-stage node in every flip-flop. At the supply end it lets the stack
* node share charge into the first stage while the clock is high, and the slow cells lose state.
* Keep Q2 at the ground end of every swallow stack. Next to the first stage it shared the charge of the
* stack into it as it rose, and at ff_hot below 1.5 GHz the cells lost their swallows.
* Take Q1 back from clk1, two gates late, as cells 1 to 3 do, so the first stage is held low while Q2 rises.
xmp_c0a count_u0 clk1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up
xmp_c0b count_v0 q2_0 count_u0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ swallow term, three-high pull-up
xmp_c0c count_v0 bit0 count_u0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ swallow term, three-high pull-up
xmp_c0d count_v0 mod0 count_u0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ swallow term, three-high pull-up
xmp_c0e count1_0 clk0 count_v0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up
xmn_c0a count1_0 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-down
xmn_c0b count1_0 bit0 count_x0 vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high swallow stack, static bit at the top
xmn_c0c count_x0 mod0 count_y0 vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high swallow stack
xmn_c0d count_y0 q2_0 vssd vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high swallow stack, q2 at the ground end
xmp_c0f count2_0 clk0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmn_c0g count2_0 count1_0 count_z0 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmn_c0h count_z0 clk0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmp_c0i q1_0 count2_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmn_c0j q1_0 count2_0 count_w0 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmn_c0k count_w0 clk0 vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 0 delay flip-flop
xmp_d0a delay_u0 q1n_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high pull-up
xmp_d0b delay1_0 clk0 delay_u0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high pull-up
xmn_d0c delay1_0 q1n_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-down
xmp_d0d delay2_0 clk0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmn_d0e delay2_0 delay1_0 delay_x0 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmn_d0f delay_x0 clk0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmp_d0g q2_0 delay2_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmn_d0h q2_0 delay2_0 delay_w0 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmn_d0i delay_w0 clk0 vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 0 clock to cell 1
xmp_b0a q1n_0 q1_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the dynamic Q1 node
xmn_b0a q1n_0 q1_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ light load on the dynamic Q1 node
xmp_b0r clk1_u reset vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static input at the supply end, 2x for the two-high pull-up
xmp_b0b clk1 q1n_0 clk1_u vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 9 um of clock gate in cell 1, 2x for the two-high pull-up
xmn_b0b clk1 q1n_0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 9 um of clock gate in cell 1
xmn_b0r clk1 reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ only holds clk1 low in reset

* cell 1 count flip-flop
* Cells 1 to 3 take their own Q1 back through two inverters. Fed back directly, Q1 discharges the first
* stage before the second stage has fallen, and the cell stops at mid-rail at ff_hot.
xmp_c1a count_u1 clk2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up
xmp_c1b count_v1 q2_1 count_u1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ swallow term, three-high pull-up
xmp_c1c count_v1 bit1 count_u1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ swallow term, three-high pull-up
xmp_c1d count_v1 mod1 count_u1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ swallow term, three-high pull-up
xmp_c1e count1_1 clk1 count_v1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up
xmn_c1a count1_1 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-down
xmn_c1b count1_1 bit1 count_x1 vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high swallow stack, static bit at the top
xmn_c1c count_x1 mod1 count_y1 vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high swallow stack
xmn_c1d count_y1 q2_1 vssd vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high swallow stack, q2 at the ground end
xmp_c1f count2_1 clk1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmn_c1g count2_1 count1_1 count_z1 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmn_c1h count_z1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmp_c1i q1_1 count2_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmn_c1j q1_1 count2_1 count_w1 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmn_c1k count_w1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 1 delay flip-flop
xmp_d1a delay_u1 q1n_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high pull-up
xmp_d1b delay1_1 clk1 delay_u1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high pull-up
xmn_d1c delay1_1 q1n_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-down
xmp_d1d delay2_1 clk1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmn_d1e delay2_1 delay1_1 delay_x1 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmn_d1f delay_x1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmp_d1g q2_1 delay2_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmn_d1h q2_1 delay2_1 delay_w1 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmn_d1i delay_w1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 1 clock to cell 2
xmp_b1a q1n_1 q1_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the dynamic Q1 node
xmn_b1a q1n_1 q1_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ light load on the dynamic Q1 node
xmp_b1b clk2 q1n_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives about 6 um of clock gate in cell 2
xmn_b1b clk2 q1n_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ drives about 6 um of clock gate in cell 2

* cell 1 modulus gate
* The modulus window of a cell is its own delay state ANDed with the window from the cell above. It is
* static logic, and every edge it sees comes at least one cell clock after the edge that starts the window.
xmp_g1a modn1 mod1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, has a full clock period to settle
xmp_g1b modn1 q2_1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, has a full clock period to settle
xmn_g1a modn1 mod1 mod_x1 vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high nand pull-down
xmn_g1b mod_x1 q2_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high nand pull-down
xmp_g1c mod0 modn1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 3 um of gate in cell 0
xmn_g1c mod0 modn1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 3 um of gate in cell 0

* cell 2 count flip-flop
xmp_c2a count_u2 clk3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up, slow cell
xmp_c2b count_v2 q2_2 count_u2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow term, slow cell
xmp_c2c count_v2 bit2 count_u2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow term, slow cell
xmp_c2d count_v2 mod2 count_u2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow term, slow cell
xmp_c2e count1_2 clk2 count_v2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up, slow cell
xmn_c2a count1_2 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum single pull-down
xmn_c2b count1_2 bit2 count_x2 vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high swallow stack, static bit at the top
xmn_c2c count_x2 mod2 count_y2 vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high swallow stack
xmn_c2d count_y2 q2_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high swallow stack, q2 at the ground end
xmp_c2f count2_2 clk2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmn_c2g count2_2 count1_2 count_z2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack, slow cell
xmn_c2h count_z2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack, slow cell
xmp_c2i q1_2 count2_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light fanout
xmn_c2j q1_2 count2_2 count_w2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack, slow cell
xmn_c2k count_w2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack, slow cell

* cell 2 delay flip-flop
xmp_d2a delay_u2 q1n_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up, slow cell
xmp_d2b delay1_2 clk2 delay_u2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up, slow cell
xmn_d2c delay1_2 q1n_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum single pull-down
xmp_d2d delay2_2 clk2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmn_d2e delay2_2 delay1_2 delay_x2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack, slow cell
xmn_d2f delay_x2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack, slow cell
xmp_d2g q2_2 delay2_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light fanout
xmn_d2h q2_2 delay2_2 delay_w2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack, slow cell
xmn_d2i delay_w2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack, slow cell

* cell 2 clock to cell 3
xmp_b2a q1n_2 q1_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the dynamic Q1 node
xmn_b2a q1n_2 q1_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the dynamic Q1 node
xmp_b2b clk3 q1n_2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives cell 3 clocks and the cell 2 feedback
xmn_b2b clk3 q1n_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives cell 3 clocks and the cell 2 feedback

* cell 2 modulus gate
xmp_g2a modn2 mod2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, slow path
xmp_g2b modn2 q2_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, slow path
xmn_g2a modn2 mod2 mod_x2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high nand pull-down
xmn_g2b mod_x2 q2_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high nand pull-down
xmp_g2c mod1 modn2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 4 um of gate in cell 1
xmn_g2c mod1 modn2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives about 4 um of gate in cell 1

* range extension
* With bit4 low the window of cell 2 is held open, cell 3 drops out of the count, and cells 0 to 2 divide by 8 to 15.
xmp_e2a mod2 q2n_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, slow path
xmp_e2b mod2 bit4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand, slow path
xmn_e2a mod2 q2n_3 mod_x3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high nand pull-down
xmn_e2b mod_x3 bit4 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high nand pull-down

* cell 3 count flip-flop
xmp_c3a count_u3 q1d_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up, slow cell
xmp_c3b count_v3 q2_3 count_u3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow term, slow cell
xmp_c3c count_v3 bit3 count_u3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ swallow term, slow cell
xmp_c3e count1_3 clk3 count_v3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up, slow cell
xmn_c3a count1_3 q1d_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum single pull-down
xmn_c3b count1_3 bit3 count_x3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high swallow stack, static bit at the top
xmn_c3c count_x3 q2_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high swallow stack, q2 at the ground end
xmp_c3f count2_3 clk3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmn_c3g count2_3 count1_3 count_z3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack, slow cell
xmn_c3h count_z3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack, slow cell
xmp_c3i q1_3 count2_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light fanout
xmn_c3j q1_3 count2_3 count_w3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack, slow cell
xmn_c3k count_w3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack, slow cell

* cell 3 delay flip-flop
xmp_d3a delay_u3 q1n_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up, slow cell
xmp_d3b delay1_3 clk3 delay_u3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up, slow cell
xmn_d3c delay1_3 q1n_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum single pull-down
xmp_d3d delay2_3 clk3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmn_d3e delay2_3 delay1_3 delay_x3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack, slow cell
xmn_d3f delay_x3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack, slow cell
xmp_d3g q2_3 delay2_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light fanout
xmn_d3h q2_3 delay2_3 delay_w3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack, slow cell
xmn_d3i delay_w3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack, slow cell

* cell 3 inverters
xmp_b3a q1n_3 q1_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the dynamic Q1 node
xmn_b3a q1n_3 q1_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the dynamic Q1 node
xmp_b3b q1d_3 q1n_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ delays the count feedback
xmn_b3b q1d_3 q1n_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ delays the count feedback
xmp_b3c q2n_3 q2_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one nand input, slow path
xmn_b3c q2n_3 q2_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one nand input, slow path

* fb flip-flop
* Set fb from the window of cell 0 only in its delay state, one edge after the window rose, because at
* 3 GHz the window ripples through two cells and rises just before the next clk edge. Leave out the
* swallow state, so that fb can start from reset with a whole cycle ahead.
* Hold fb until Q2 of cells 0 and 1 are both high, 4 to 7 clk periods, so the sampler sees over 2 ns at
* every N. Q2 of cell 0 falls on the edge that raises fb, well before Q2 of cell 1 can change, so the
* hold has no gap. A hold on Q1 of cell 0 dropped fb after one period at 3 GHz.
xmp_b0c q2n_0 q2_0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, set term of the fb flip-flop only
xmn_b0c q2n_0 q2_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, set term of the fb flip-flop only
xmp_f0a fb_u modn1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high set pull-up
xmp_f0b fb_v q2n_0 fb_u vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high set pull-up
xmp_f0j fb_s fbn vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high hold pull-up
xmp_f0k fb_v q2_0 fb_s vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ hold ends when q2_0 and q2_1 are both high
xmp_f0l fb_v q2_1 fb_s vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ hold ends when q2_0 and q2_1 are both high
xmp_f0c fb1 clk0 fb_v vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock next to the first-stage node
xmn_f0a fb1 modn1 fb_t vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high pull-down
xmn_f0b fb1 q2n_0 fb_t vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high pull-down
xmn_f0j fb_t fbn vssd vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ open while fb is low, so only the set term counts
xmn_f0k fb_t q2_0 fb_r vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high pull-down
xmn_f0l fb_r q2_1 vssd vssd sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ three-high pull-down
xmp_f0d fb2 clk0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmn_f0e fb2 fb1 fb_x vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmn_f0f fb_x clk0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmp_f0g fb_q fb2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives one small inverter
xmn_f0h fb_q fb2 fb_w vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmn_f0i fb_w clk0 vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* fb output
xmp_o0b fbn fb_q vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the dynamic flip-flop output
xmn_o0b fbn fb_q vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5x for the hold inputs on fbn, keeps the fb rise delay
xmp_o0a fb fbn vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ edges near 50 ps into the 15 fF fb load
xmn_o0a fb fbn vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges near 50 ps into the 15 fF fb load

* load strobe
* Open the p latches while cell 0 is in its delay state during the first count state of cell 1 in the
* window from cell 2. No cell reads its bit in that clk period, and the first read of the new cycle is
* on the edge that raises fb, two clk edges after the latches close.
* Delay the rise of q1n_0 into the strobe, but not its fall. At 3.1 GHz clk2 and q1n_0 both rise early in
* a cycle while mod1 is still falling, and the glitch reloaded p into the running cycle.
xmp_l0e q1_0_late q1n_0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast rise, so the strobe still ends on time
xmn_l0e q1_0_late q1n_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, with xmp_l0f near 170 ps at ff_cold
xmp_l0f q1n_0_late q1_0_late vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, slow rise of the strobe input
xmn_l0f q1n_0_late q1_0_late vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast fall, so the strobe still ends on time
xmp_l0a loadn q1n_0_late load_u vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand3, drives five latch pfets
xmp_l0b loadn clk2 load_u vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand3, drives five latch pfets
xmp_l0c loadn mod1 load_u vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nand3, drives five latch pfets
xmn_l0a loadn q1n_0_late load_x vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high nand pull-down
xmn_l0b load_x clk2 load_y vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high nand pull-down
xmn_l0c load_y mod1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-high nand pull-down
xmp_l0r load_u reset vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ off in reset, 2x so the nand3 rise stays near its old speed
xmn_l0r loadn reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens the latches in reset
xmp_l0d load loadn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives five latch nfets
xmn_l0d load loadn vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives five latch nfets

* modulus latches
* The bits are held on their wire and gate capacitance only, and are rewritten once per output cycle.
xmn_t0 bit0 load p0 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmp_t0 bit0 loadn p0 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmn_t1 bit1 load p1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmp_t1 bit1 loadn p1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmn_t2 bit2 load p2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmp_t2 bit2 loadn p2 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmn_t3 bit3 load p3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmp_t3 bit3 loadn p3 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmn_t4 bit4 load p4 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmp_t4 bit4 loadn p4 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static

* reset state
* With clk0 and clk1 low and every later cell clock low, each output node is held by its own charge only,
* so a minimum device sets it without a fight. Cell 0 takes the state that follows an fb edge, Q1 = not p0,
* and cells 1 to 3 wait in their delay state for the clk1 edge of the release.
xmp_c0r q1_0 resetn reset_u0 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, off device next to the fast q1_0 node
xmp_c0s reset_u0 bit0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sets q1_0 when p0 is low
xmn_c0r q1_0 reset reset_x0 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, off device next to the fast q1_0 node
xmn_c0s reset_x0 bit0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears q1_0 when p0 is high
xmn_d0r q2_0 reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static in reset
xmn_c1r q1_1 reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static in reset
xmp_d1r q2_1 resetn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static in reset
xmn_c2r q1_2 reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static in reset
xmp_d2r q2_2 resetn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static in reset
xmn_c3r q1_3 reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static in reset
xmp_d3r q2_3 resetn vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static in reset
xmn_f0r fb_q reset vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static in reset

* wire loads
cw_gate_u gate_u vssd 0.5f
cw_reset_ramp reset_ramp vssd 0.5f
cw_reset_late reset_late vssd 1.5f
cw_resetn resetn vssd 2f
cw_clk0 clk0 vssd 2f
cw_reset reset vssd 3f
cw_count_u0 count_u0 vssd 0.5f
cw_count_v0 count_v0 vssd 0.5f
cw_count1_0 count1_0 vssd 0.5f
cw_count_x0 count_x0 vssd 0.5f
cw_count_y0 count_y0 vssd 0.5f
cw_count2_0 count2_0 vssd 0.5f
cw_count_z0 count_z0 vssd 0.5f
cw_count_w0 count_w0 vssd 0.5f
cw_q1_0 q1_0 vssd 1f
cw_reset_u0 reset_u0 vssd 0.5f
cw_reset_x0 reset_x0 vssd 0.5f
cw_delay_u0 delay_u0 vssd 0.5f
cw_delay1_0 delay1_0 vssd 0.5f
cw_delay2_0 delay2_0 vssd 0.5f
cw_delay_x0 delay_x0 vssd 0.5f
cw_delay_w0 delay_w0 vssd 0.5f
cw_q2_0 q2_0 vssd 1f
cw_q1n_0 q1n_0 vssd 1f
cw_clk1_u clk1_u vssd 0.5f
cw_clk1 clk1 vssd 2f
cw_count_u1 count_u1 vssd 0.5f
cw_count_v1 count_v1 vssd 0.5f
cw_count1_1 count1_1 vssd 0.5f
cw_count_x1 count_x1 vssd 0.5f
cw_count_y1 count_y1 vssd 0.5f
cw_count2_1 count2_1 vssd 0.5f
cw_count_z1 count_z1 vssd 0.5f
cw_count_w1 count_w1 vssd 0.5f
cw_q1_1 q1_1 vssd 1f
cw_delay_u1 delay_u1 vssd 0.5f
cw_delay1_1 delay1_1 vssd 0.5f
cw_delay2_1 delay2_1 vssd 0.5f
cw_delay_x1 delay_x1 vssd 0.5f
cw_delay_w1 delay_w1 vssd 0.5f
cw_q2_1 q2_1 vssd 1f
cw_q1n_1 q1n_1 vssd 1f
cw_clk2 clk2 vssd 2f
cw_modn1 modn1 vssd 1f
cw_mod_x1 mod_x1 vssd 0.5f
cw_mod0 mod0 vssd 2f
cw_count_u2 count_u2 vssd 0.5f
cw_count_v2 count_v2 vssd 0.5f
cw_count1_2 count1_2 vssd 0.5f
cw_count_x2 count_x2 vssd 0.5f
cw_count_y2 count_y2 vssd 0.5f
cw_count2_2 count2_2 vssd 0.5f
cw_count_z2 count_z2 vssd 0.5f
cw_count_w2 count_w2 vssd 0.5f
cw_q1_2 q1_2 vssd 0.8f
cw_delay_u2 delay_u2 vssd 0.5f
cw_delay1_2 delay1_2 vssd 0.5f
cw_delay2_2 delay2_2 vssd 0.5f
cw_delay_x2 delay_x2 vssd 0.5f
cw_delay_w2 delay_w2 vssd 0.5f
cw_q2_2 q2_2 vssd 0.8f
cw_q1n_2 q1n_2 vssd 0.8f
cw_clk3 clk3 vssd 2f
cw_modn2 modn2 vssd 0.8f
cw_mod_x2 mod_x2 vssd 0.5f
cw_mod1 mod1 vssd 2f
cw_mod2 mod2 vssd 1.5f
cw_mod_x3 mod_x3 vssd 0.5f
cw_count_u3 count_u3 vssd 0.5f
cw_count_v3 count_v3 vssd 0.5f
cw_count1_3 count1_3 vssd 0.5f
cw_count_x3 count_x3 vssd 0.5f
cw_count2_3 count2_3 vssd 0.5f
cw_count_z3 count_z3 vssd 0.5f
cw_count_w3 count_w3 vssd 0.5f
cw_q1_3 q1_3 vssd 0.8f
cw_delay_u3 delay_u3 vssd 0.5f
cw_delay1_3 delay1_3 vssd 0.5f
cw_delay2_3 delay2_3 vssd 0.5f
cw_delay_x3 delay_x3 vssd 0.5f
cw_delay_w3 delay_w3 vssd 0.5f
cw_q2_3 q2_3 vssd 0.8f
cw_q1n_3 q1n_3 vssd 0.8f
cw_q1d_3 q1d_3 vssd 0.8f
cw_q2n_3 q2n_3 vssd 1.5f
cw_q2n_0 q2n_0 vssd 0.5f
cw_fb_u fb_u vssd 0.5f
cw_fb_s fb_s vssd 0.5f
cw_fb_t fb_t vssd 0.5f
cw_fb_r fb_r vssd 0.5f
cw_fb_v fb_v vssd 0.5f
cw_fb1 fb1 vssd 0.5f
cw_fb2 fb2 vssd 0.5f
cw_fb_x fb_x vssd 0.5f
cw_fb_w fb_w vssd 0.5f
cw_fb_q fb_q vssd 0.5f
cw_fbn fbn vssd 1f
cw_load_u load_u vssd 0.5f
cw_q1_0_late q1_0_late vssd 0.5f
cw_q1n_0_late q1n_0_late vssd 0.5f
cw_loadn loadn vssd 3f
cw_load load vssd 3f
cw_load_x load_x vssd 0.5f
cw_load_y load_y vssd 0.5f
cw_bit0 bit0 vssd 3f
cw_bit1 bit1 vssd 3f
cw_bit2 bit2 vssd 3f
cw_bit3 bit3 vssd 3f
cw_bit4 bit4 vssd 3f
.ends divider
