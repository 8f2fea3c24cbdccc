* output buffer
.subckt output_buffer inp inn ib clk_out clk_div vdda vssa vddd vssd

* terminate bias current
xmb ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide so ib stays near 1 V at 10 uA

* couple inputs
xcp ap inp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, about 3x the gate so 0.75 of the swing reaches it
xcn an inn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matches xcp

* replicate trip point
xm0p vtrip vtrip vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xm1p so vtrip tracks the trip point
xm0n vtrip vtrip vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm1n

* slice each input
* Bias each gate from the replica and not from its own output. Feedback from the output pulls the duty toward vtrip/vdd.
xr1 ap vtrip vssa sky130_fd_pr__res_xhigh_po_0p35 l=70 $ 400 kOhm keeps the bias corner near 10 MHz
xm1p bp ap vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x nfet so bp rises as fast as it falls at ss cold
xm1n bp ap vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for trip current at ss cold, small for under 10 fF on the VCO
xr2 an vtrip vssa sky130_fd_pr__res_xhigh_po_0p35 l=70 $ matches xr1
xm2p bn an vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xm1p
xm2n bn an vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm1n

* restore levels
* Keep these inverters at 1.5 times the input inverter. At 0.75 the cross-coupled pair below held its
* state against the 0.16 V swing the ring gives at 3.1 GHz, and clk_div stopped.
xm3p cp bp vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ same ratio as the input inverter, so it slices at vtrip
xm3n cp bp vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same ratio as the input inverter, so it slices at vtrip
xm4p cn bn vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ matches xm3p
xm4n cn bn vssd vssd sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xm3n

* cross-couple second stage
xk1p cn cp vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about a fifth of the stage, aligns edges without latching
xk1n cn cp vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xk2p cp cn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xk1p
xk2n cp cn vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xk1n

* buffer to drivers
xm5p dp cp vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 3x nfet so dp rises as fast as it falls
xm5n dp cp vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ fanout of about 3
xm6p dn cn vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches xm5p
xm6n dn cn vssd vssd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ matches xm5n

* cross-couple third stage
xk3p dn dp vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ 0.4 of the stage
xk3n dn dp vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.4 of the stage
xk4p dp dn vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ matches xk3p
xk4n dp dn vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches xk3n

* drive loads
* Give both rails the same driver to keep their loads equal. clk_div is therefore the complement of clk_out.
xm7p clk_out dp vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 3x nfet for equal edges into 50 fF
xm7n clk_out dp vssd vssd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 50 fF in about 40 ps, and clear of the 5 to 7 um bin that fails at ff cold
xm8p clk_div dn vddd vddd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xm7p to balance dp and dn
xm8n clk_div dn vssd vssd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xm7n to balance dp and dn

* add wire loads
cw_vtrip vtrip vssa 2f
cw_ap ap vssa 1f
cw_an an vssa 1f
cw_bp bp vssa 1.5f
cw_bn bn vssa 1.5f
cw_cp cp vssa 2f
cw_cn cn vssa 2f
cw_dp dp vssa 3f
cw_dn dn vssa 3f
.ends output_buffer
