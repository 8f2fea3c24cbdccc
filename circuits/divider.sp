* multi-modulus divider
.subckt divider clk p4 p3 p2 p1 p0 fb vddd vssd

* cell 0 count flip-flop
* Every first stage has its clock device next to the output node. With the clock device at the supply end,
* the stack node shares charge into the first stage while the clock is high and the slow cells lose state.
xmpqa1q_0 qa1u_0 q1_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmpqa1r_0 qa1v_0 q2_0 qa1u_0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmpqa1s_0 qa1v_0 swallow_0 qa1u_0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel with the Q2 device
xmpqa1c_0 qa1_0 clk qa1v_0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmnqa1q_0 qa1_0 q1_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-down
xmnqa1r_0 qa1_0 q2_0 qa1y_0 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high pull-down
xmnqa1s_0 qa1y_0 swallow_0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high pull-down
xmpqa2p_0 qa2_0 clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmnqa2a_0 qa2_0 qa1_0 qa2x_0 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmnqa2b_0 qa2x_0 clk vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmpqa3p_0 q1_0 qa2_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmnqa3a_0 q1_0 qa2_0 qa3x_0 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmnqa3b_0 qa3x_0 clk vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 0 delay flip-flop
xmpqb1d_0 qb1u_0 q1n_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high pull-up
xmpqb1c_0 qb1_0 clk qb1u_0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high pull-up
xmnqb1d_0 qb1_0 q1n_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-down
xmpqb2p_0 qb2_0 clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmnqb2a_0 qb2_0 qb1_0 qb2x_0 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmnqb2b_0 qb2x_0 clk vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmpqb3p_0 q2_0 qb2_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmnqb3a_0 q2_0 qb2_0 qb3x_0 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmnqb3b_0 qb3x_0 clk vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 0 modulus flip-flop
xmpmd1m_0 md1u_0 modn_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmpmd1d_0 md1v_0 q2n_0 md1u_0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmpmd1c_0 md1_0 clk md1v_0 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmnmd1m_0 md1_0 modn_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-down
xmnmd1d_0 md1_0 q2n_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-down
xmpmd2p_0 md2_0 clk vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmnmd2a_0 md2_0 md1_0 md2x_0 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmnmd2b_0 md2x_0 clk vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmpmd3p_0 mod_0 md2_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmnmd3a_0 mod_0 md2_0 md3x_0 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmnmd3b_0 md3x_0 clk vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 0 buffers
xmpiq1_0 q1n_0 q1_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the dynamic Q1 node
xmniq1_0 q1n_0 q1_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ light load on the dynamic Q1 node
xmpiq2_0 q2n_0 q2_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the dynamic Q2 node
xmniq2_0 q2n_0 q2_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ light load on the dynamic Q2 node
xmpick_0 clk1 q1n_0 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clock of cell 1
xmnick_0 clk1 q1n_0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock of cell 1

* cell 0 swallow gate
xmpsw_a0 swu_0 pn0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, settles within two cycles
xmpsw_b0 swallow_0 modn_1 swu_0 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, settles within two cycles
xmnsw_c0 swallow_0 pn0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnsw_d0 swallow_0 modn_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* cell 1 count flip-flop
xmpqa1q_1 qa1u_1 q1_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmpqa1r_1 qa1v_1 q2_1 qa1u_1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmpqa1s_1 qa1v_1 swallow_1 qa1u_1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ parallel with the Q2 device
xmpqa1c_1 qa1_1 clk1 qa1v_1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmnqa1q_1 qa1_1 q1_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-down
xmnqa1r_1 qa1_1 q2_1 qa1y_1 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high pull-down
xmnqa1s_1 qa1y_1 swallow_1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high pull-down
xmpqa2p_1 qa2_1 clk1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmnqa2a_1 qa2_1 qa1_1 qa2x_1 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmnqa2b_1 qa2x_1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmpqa3p_1 q1_1 qa2_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmnqa3a_1 q1_1 qa2_1 qa3x_1 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmnqa3b_1 qa3x_1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 1 delay flip-flop
xmpqb1d_1 qb1u_1 q1n_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high pull-up
xmpqb1c_1 qb1_1 clk1 qb1u_1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-high pull-up
xmnqb1d_1 qb1_1 q1n_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ single pull-down
xmpqb2p_1 qb2_1 clk1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmnqb2a_1 qb2_1 qb1_1 qb2x_1 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmnqb2b_1 qb2x_1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmpqb3p_1 q2_1 qb2_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmnqb3a_1 q2_1 qb2_1 qb3x_1 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmnqb3b_1 qb3x_1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 1 modulus flip-flop
xmpmd1m_1 md1u_1 modn_2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmpmd1d_1 md1v_1 q2n_1 md1u_1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmpmd1c_1 md1_1 clk1 md1v_1 vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high pull-up stack
xmnmd1m_1 md1_1 modn_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-down
xmnmd1d_1 md1_1 q2n_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-down
xmpmd2p_1 md2_1 clk1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xmnmd2a_1 md2_1 md1_1 md2x_1 vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmnmd2b_1 md2x_1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack
xmpmd3p_1 mod_1 md2_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the cell fanout
xmnmd3a_1 mod_1 md2_1 md3x_1 vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack
xmnmd3b_1 md3x_1 clk1 vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output stack

* cell 1 buffers
xmpiq1_1 q1n_1 q1_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the dynamic Q1 node
xmniq1_1 q1n_1 q1_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ light load on the dynamic Q1 node
xmpiq2_1 q2n_1 q2_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the dynamic Q2 node
xmniq2_1 q2n_1 q2_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ light load on the dynamic Q2 node
xmpick_1 clk2 q1n_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the clock of cell 2
xmnick_1 clk2 q1n_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ drives the clock of cell 2
xmpimd_1 modn_1 mod_1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ feeds the cell below
xmnimd_1 modn_1 mod_1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ feeds the cell below

* cell 1 swallow gate
xmpsw_a1 swu_1 pn1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, settles within two cycles
xmpsw_b1 swallow_1 modn_2 swu_1 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, settles within two cycles
xmnsw_c1 swallow_1 pn1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnsw_d1 swallow_1 modn_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* cell 2 count flip-flop
* Cells 2 and 3 take their own Q1 back through two inverters. Fed back directly, Q1 discharged the
* first stage before the small second stage had fallen, and cell 3 stuck at mid-rail at ff_hot.
xmpqa1q_2 qa1u_2 clk3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up stack
xmpqa1r_2 qa1v_2 q2_2 qa1u_2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up stack
xmpqa1s_2 qa1v_2 swallow_2 qa1u_2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel with the Q2 device
xmpqa1c_2 qa1_2 clk2 qa1v_2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up stack
xmnqa1q_2 qa1_2 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ single pull-down
xmnqa1r_2 qa1_2 q2_2 qa1y_2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high pull-down
xmnqa1s_2 qa1y_2 swallow_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high pull-down
xmpqa2p_2 qa2_2 clk2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmnqa2a_2 qa2_2 qa1_2 qa2x_2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmnqa2b_2 qa2x_2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmpqa3p_2 q1_2 qa2_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the cell fanout
xmnqa3a_2 q1_2 qa2_2 qa3x_2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack
xmnqa3b_2 qa3x_2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack

* cell 2 delay flip-flop
xmpqb1d_2 qb1u_2 q1n_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up
xmpqb1c_2 qb1_2 clk2 qb1u_2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up
xmnqb1d_2 qb1_2 q1n_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ single pull-down
xmpqb2p_2 qb2_2 clk2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmnqb2a_2 qb2_2 qb1_2 qb2x_2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmnqb2b_2 qb2x_2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmpqb3p_2 q2_2 qb2_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the cell fanout
xmnqb3a_2 q2_2 qb2_2 qb3x_2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack
xmnqb3b_2 qb3x_2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack

* cell 2 modulus flip-flop
xmpmd1m_2 md1u_2 extn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up stack
xmpmd1d_2 md1v_2 q2n_2 md1u_2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up stack
xmpmd1c_2 md1_2 clk2 md1v_2 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up stack
xmnmd1m_2 md1_2 extn vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parallel pull-down
xmnmd1d_2 md1_2 q2n_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parallel pull-down
xmpmd2p_2 md2_2 clk2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmnmd2a_2 md2_2 md1_2 md2x_2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmnmd2b_2 md2x_2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmpmd3p_2 mod_2 md2_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the cell fanout
xmnmd3a_2 mod_2 md2_2 md3x_2 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack
xmnmd3b_2 md3x_2 clk2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack

* cell 2 buffers
xmpiq1_2 q1n_2 q1_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the dynamic Q1 node
xmniq1_2 q1n_2 q1_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the dynamic Q1 node
xmpiq2_2 q2n_2 q2_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the dynamic Q2 node
xmniq2_2 q2n_2 q2_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the dynamic Q2 node
xmpick_2 clk3 q1n_2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the clock of cell 3
xmnick_2 clk3 q1n_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the clock of cell 3
xmpimd_2 modn_2 mod_2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ feeds the cell below
xmnimd_2 modn_2 mod_2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feeds the cell below

* cell 2 swallow gate
xmpsw_a2 swu_2 pn2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, settles within two cycles
xmpsw_b2 swallow_2 extn swu_2 vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, settles within two cycles
xmnsw_c2 swallow_2 pn2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnsw_d2 swallow_2 extn vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* cell 3 count flip-flop
xmpqa1q_3 qa1u_3 q1d_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up stack
xmpqa1r_3 qa1v_3 q2_3 qa1u_3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up stack
xmpqa1s_3 qa1v_3 swallow_3 qa1u_3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel with the Q2 device
xmpqa1c_3 qa1_3 clk3 qa1v_3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three-high pull-up stack
xmnqa1q_3 qa1_3 q1d_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ single pull-down
xmnqa1r_3 qa1_3 q2_3 qa1y_3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high pull-down
xmnqa1s_3 qa1y_3 swallow_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two-high pull-down
xmpqa2p_3 qa2_3 clk3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmnqa2a_3 qa2_3 qa1_3 qa2x_3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmnqa2b_3 qa2x_3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmpqa3p_3 q1_3 qa2_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the cell fanout
xmnqa3a_3 q1_3 qa2_3 qa3x_3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack
xmnqa3b_3 qa3x_3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack

* cell 3 delay flip-flop
xmpqb1d_3 qb1u_3 q1n_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up
xmpqb1c_3 qb1_3 clk3 qb1u_3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up
xmnqb1d_3 qb1_3 q1n_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ single pull-down
xmpqb2p_3 qb2_3 clk3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmnqb2a_3 qb2_3 qb1_3 qb2x_3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmnqb2b_3 qb2x_3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmpqb3p_3 q2_3 qb2_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the cell fanout
xmnqb3a_3 q2_3 qb2_3 qb3x_3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack
xmnqb3b_3 qb3x_3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack

* cell 3 modulus flip-flop
* The last cell has its modulus input tied active, so only Q2 gates the stage.
xmpmd1d_3 md1u_3 q2n_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up
xmpmd1c_3 md1_3 clk3 md1u_3 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two-high pull-up
xmnmd1d_3 md1_3 q2n_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ single pull-down
xmpmd2p_3 md2_3 clk3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge, slow cell
xmnmd2a_3 md2_3 md1_3 md2x_3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmnmd2b_3 md2x_3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate stack
xmpmd3p_3 mod_3 md2_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the cell fanout
xmnmd3a_3 mod_3 md2_3 md3x_3 vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack
xmnmd3b_3 md3x_3 clk3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ output stack

* cell 3 buffers
xmpiq1_3 q1n_3 q1_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the dynamic Q1 node
xmniq1_3 q1n_3 q1_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the dynamic Q1 node
xmpiq2_3 q2n_3 q2_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the dynamic Q2 node
xmniq2_3 q2n_3 q2_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the dynamic Q2 node
xmpiq1d_3 q1d_3 q1n_3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ delays the count feedback
xmniq1d_3 q1d_3 q1n_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ delays the count feedback

* cell 3 swallow gate
* The last cell swallows on p3 alone.
xmpisw_3 swallow_3 pn3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static
xmnisw_3 swallow_3 pn3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static

* range extension
* With p4 low, the modulus input of cell 2 is held active, so cells 0 to 2 divide by 8 to 15.
xmpext_a extu mod_3 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, slow path
xmpext_b extn pn4 extu vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, slow path
xmnext_c extn mod_3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmnext_d extn pn4 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* output and load strobe
xmpimd_0 modn_0 mod_0 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives fb and the load strobe
xmnimd_0 modn_0 mod_0 vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives fb and the load strobe
xmpifb fb modn_0 vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ edges near 50 ps into the 15 fF fb load
xmnifb fb modn_0 vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges near 50 ps into the 15 fF fb load
xmpild load modn_0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives five latch gates
xmnild load modn_0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives five latch gates
xmpildn loadn load vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives five latch gates
xmnildn loadn load vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives five latch gates

* modulus latches
* The latches open with fb, on the edge of the last swallow decision, and no cell reads p for two clk periods
* after it. A change of N that stays on one side of 16 therefore starts on a whole cycle.
xmnld_n0 hold0 load p0 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmpld_p0 hold0 loadn p0 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmnkp_n0 hold0 loadn pr0 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpkp_p0 hold0 load pr0 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpipn0 pn0 hold0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static
xmnipn0 pn0 hold0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static
xmpipr0 pr0 pn0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper
xmnipr0 pr0 pn0 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xmnld_n1 hold1 load p1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmpld_p1 hold1 loadn p1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmnkp_n1 hold1 loadn pr1 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpkp_p1 hold1 load pr1 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpipn1 pn1 hold1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static
xmnipn1 pn1 hold1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static
xmpipr1 pr1 pn1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper
xmnipr1 pr1 pn1 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xmnld_n2 hold2 load p2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmpld_p2 hold2 loadn p2 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmnkp_n2 hold2 loadn pr2 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpkp_p2 hold2 load pr2 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpipn2 pn2 hold2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static
xmnipn2 pn2 hold2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static
xmpipr2 pr2 pn2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper
xmnipr2 pr2 pn2 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xmnld_n3 hold3 load p3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmpld_p3 hold3 loadn p3 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmnkp_n3 hold3 loadn pr3 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpkp_p3 hold3 load pr3 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpipn3 pn3 hold3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static
xmnipn3 pn3 hold3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static
xmpipr3 pr3 pn3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper
xmnipr3 pr3 pn3 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper
xmnld_n4 hold4 load p4 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmpld_p4 hold4 loadn p4 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, p is static
xmnkp_n4 hold4 loadn pr4 vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpkp_p4 hold4 load pr4 vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper gate
xmpipn4 pn4 hold4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static
xmnipn4 pn4 hold4 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static
xmpipr4 pr4 pn4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper
xmnipr4 pr4 pn4 vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper

* wire loads
cw_qa1u_0 qa1u_0 vssd 0.5f
cw_q1_0 q1_0 vssd 1f
cw_qa1v_0 qa1v_0 vssd 0.5f
cw_q2_0 q2_0 vssd 1f
cw_swallow_0 swallow_0 vssd 1.5f
cw_qa1_0 qa1_0 vssd 0.5f
cw_qa1y_0 qa1y_0 vssd 0.5f
cw_qa2_0 qa2_0 vssd 0.5f
cw_qa2x_0 qa2x_0 vssd 0.5f
cw_qa3x_0 qa3x_0 vssd 0.5f
cw_qb1u_0 qb1u_0 vssd 0.5f
cw_q1n_0 q1n_0 vssd 1f
cw_qb1_0 qb1_0 vssd 0.5f
cw_qb2_0 qb2_0 vssd 0.5f
cw_qb2x_0 qb2x_0 vssd 0.5f
cw_qb3x_0 qb3x_0 vssd 0.5f
cw_md1u_0 md1u_0 vssd 0.5f
cw_modn_1 modn_1 vssd 2f
cw_md1v_0 md1v_0 vssd 0.5f
cw_q2n_0 q2n_0 vssd 1f
cw_md1_0 md1_0 vssd 0.5f
cw_md2_0 md2_0 vssd 0.5f
cw_md2x_0 md2x_0 vssd 0.5f
cw_mod_0 mod_0 vssd 1f
cw_md3x_0 md3x_0 vssd 0.5f
cw_clk1 clk1 vssd 2f
cw_swu_0 swu_0 vssd 0.5f
cw_pn0 pn0 vssd 3f
cw_qa1u_1 qa1u_1 vssd 0.5f
cw_q1_1 q1_1 vssd 1f
cw_qa1v_1 qa1v_1 vssd 0.5f
cw_q2_1 q2_1 vssd 1f
cw_swallow_1 swallow_1 vssd 1.5f
cw_qa1_1 qa1_1 vssd 0.5f
cw_qa1y_1 qa1y_1 vssd 0.5f
cw_qa2_1 qa2_1 vssd 0.5f
cw_qa2x_1 qa2x_1 vssd 0.5f
cw_qa3x_1 qa3x_1 vssd 0.5f
cw_qb1u_1 qb1u_1 vssd 0.5f
cw_q1n_1 q1n_1 vssd 1f
cw_qb1_1 qb1_1 vssd 0.5f
cw_qb2_1 qb2_1 vssd 0.5f
cw_qb2x_1 qb2x_1 vssd 0.5f
cw_qb3x_1 qb3x_1 vssd 0.5f
cw_md1u_1 md1u_1 vssd 0.5f
cw_modn_2 modn_2 vssd 2f
cw_md1v_1 md1v_1 vssd 0.5f
cw_q2n_1 q2n_1 vssd 1f
cw_md1_1 md1_1 vssd 0.5f
cw_md2_1 md2_1 vssd 0.5f
cw_md2x_1 md2x_1 vssd 0.5f
cw_mod_1 mod_1 vssd 1f
cw_md3x_1 md3x_1 vssd 0.5f
cw_clk2 clk2 vssd 2f
cw_swu_1 swu_1 vssd 0.5f
cw_pn1 pn1 vssd 3f
cw_qa1u_2 qa1u_2 vssd 0.5f
cw_clk3 clk3 vssd 2f
cw_qa1v_2 qa1v_2 vssd 0.5f
cw_q2_2 q2_2 vssd 0.8f
cw_swallow_2 swallow_2 vssd 1.5f
cw_qa1_2 qa1_2 vssd 0.5f
cw_qa1y_2 qa1y_2 vssd 0.5f
cw_qa2_2 qa2_2 vssd 0.5f
cw_qa2x_2 qa2x_2 vssd 0.5f
cw_q1_2 q1_2 vssd 0.8f
cw_qa3x_2 qa3x_2 vssd 0.5f
cw_qb1u_2 qb1u_2 vssd 0.5f
cw_q1n_2 q1n_2 vssd 0.8f
cw_qb1_2 qb1_2 vssd 0.5f
cw_qb2_2 qb2_2 vssd 0.5f
cw_qb2x_2 qb2x_2 vssd 0.5f
cw_qb3x_2 qb3x_2 vssd 0.5f
cw_md1u_2 md1u_2 vssd 0.5f
cw_extn extn vssd 2f
cw_md1v_2 md1v_2 vssd 0.5f
cw_q2n_2 q2n_2 vssd 0.8f
cw_md1_2 md1_2 vssd 0.5f
cw_md2_2 md2_2 vssd 0.5f
cw_md2x_2 md2x_2 vssd 0.5f
cw_mod_2 mod_2 vssd 0.8f
cw_md3x_2 md3x_2 vssd 0.5f
cw_swu_2 swu_2 vssd 0.5f
cw_pn2 pn2 vssd 3f
cw_qa1u_3 qa1u_3 vssd 0.5f
cw_q1d_3 q1d_3 vssd 0.8f
cw_qa1v_3 qa1v_3 vssd 0.5f
cw_q2_3 q2_3 vssd 0.8f
cw_swallow_3 swallow_3 vssd 1.5f
cw_qa1_3 qa1_3 vssd 0.5f
cw_qa1y_3 qa1y_3 vssd 0.5f
cw_qa2_3 qa2_3 vssd 0.5f
cw_qa2x_3 qa2x_3 vssd 0.5f
cw_q1_3 q1_3 vssd 0.8f
cw_qa3x_3 qa3x_3 vssd 0.5f
cw_qb1u_3 qb1u_3 vssd 0.5f
cw_q1n_3 q1n_3 vssd 0.8f
cw_qb1_3 qb1_3 vssd 0.5f
cw_qb2_3 qb2_3 vssd 0.5f
cw_qb2x_3 qb2x_3 vssd 0.5f
cw_qb3x_3 qb3x_3 vssd 0.5f
cw_md1u_3 md1u_3 vssd 0.5f
cw_q2n_3 q2n_3 vssd 0.8f
cw_md1_3 md1_3 vssd 0.5f
cw_md2_3 md2_3 vssd 0.5f
cw_md2x_3 md2x_3 vssd 0.5f
cw_mod_3 mod_3 vssd 0.8f
cw_md3x_3 md3x_3 vssd 0.5f
cw_pn3 pn3 vssd 3f
cw_extu extu vssd 0.5f
cw_pn4 pn4 vssd 3f
cw_modn_0 modn_0 vssd 1.5f
cw_load load vssd 3f
cw_loadn loadn vssd 3f
cw_hold0 hold0 vssd 0.5f
cw_pr0 pr0 vssd 0.5f
cw_hold1 hold1 vssd 0.5f
cw_pr1 pr1 vssd 0.5f
cw_hold2 hold2 vssd 0.5f
cw_pr2 pr2 vssd 0.5f
cw_hold3 hold3 vssd 0.5f
cw_pr3 pr3 vssd 0.5f
cw_hold4 hold4 vssd 0.5f
cw_pr4 pr4 vssd 0.5f
.ends divider
