
.subckt ceres_port_mux VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 HI0 HI1 HI2 UP DOWN P0 P1 P2
+ TOP0 TOP1 TOP2 Q0 Q1 Q2

* PATHS, COMPARATOR-MAJOR: HI, UP, DOWN
* path 0: HI0 to P0
XD0P SEL0 VSS VSS VDD VDD drive_p0 sky130_fd_sc_hd__inv_2 $ one stage, 0.1 ns edge into two pfet gates
XD0N SEL0 VSS VSS VDD VDD drive_n0 sky130_fd_sc_hd__buf_2 $ two stages, 0.1 ns edge into two nfet gates
XM0AN HI0 drive_n0 middle0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM0AP HI0 drive_p0 middle0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels
XM0BN middle0 drive_n0 P0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM0BP middle0 drive_p0 P0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels

* path 1: UP to P0
XD1P SEL1 VSS VSS VDD VDD drive_p1 sky130_fd_sc_hd__inv_2 $ one stage, 0.1 ns edge into two pfet gates
XD1N SEL1 VSS VSS VDD VDD drive_n1 sky130_fd_sc_hd__buf_2 $ two stages, 0.1 ns edge into two nfet gates
XM1AN UP drive_n1 middle1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM1AP UP drive_p1 middle1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels
XM1BN middle1 drive_n1 P0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM1BP middle1 drive_p1 P0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels

* path 2: DOWN to P0
XD2P SEL2 VSS VSS VDD VDD drive_p2 sky130_fd_sc_hd__inv_2 $ one stage, 0.1 ns edge into two pfet gates
XD2N SEL2 VSS VSS VDD VDD drive_n2 sky130_fd_sc_hd__buf_2 $ two stages, 0.1 ns edge into two nfet gates
XM2AN DOWN drive_n2 middle2 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM2AP DOWN drive_p2 middle2 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels
XM2BN middle2 drive_n2 P0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM2BP middle2 drive_p2 P0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels

* path 3: HI1 to P1
XD3P SEL3 VSS VSS VDD VDD drive_p3 sky130_fd_sc_hd__inv_2 $ one stage, 0.1 ns edge into two pfet gates
XD3N SEL3 VSS VSS VDD VDD drive_n3 sky130_fd_sc_hd__buf_2 $ two stages, 0.1 ns edge into two nfet gates
XM3AN HI1 drive_n3 middle3 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM3AP HI1 drive_p3 middle3 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels
XM3BN middle3 drive_n3 P1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM3BP middle3 drive_p3 P1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels

* path 4: UP to P1
XD4P SEL4 VSS VSS VDD VDD drive_p4 sky130_fd_sc_hd__inv_2 $ one stage, 0.1 ns edge into two pfet gates
XD4N SEL4 VSS VSS VDD VDD drive_n4 sky130_fd_sc_hd__buf_2 $ two stages, 0.1 ns edge into two nfet gates
XM4AN UP drive_n4 middle4 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM4AP UP drive_p4 middle4 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels
XM4BN middle4 drive_n4 P1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM4BP middle4 drive_p4 P1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels

* path 5: DOWN to P1
XD5P SEL5 VSS VSS VDD VDD drive_p5 sky130_fd_sc_hd__inv_2 $ one stage, 0.1 ns edge into two pfet gates
XD5N SEL5 VSS VSS VDD VDD drive_n5 sky130_fd_sc_hd__buf_2 $ two stages, 0.1 ns edge into two nfet gates
XM5AN DOWN drive_n5 middle5 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM5AP DOWN drive_p5 middle5 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels
XM5BN middle5 drive_n5 P1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM5BP middle5 drive_p5 P1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels

* path 6: HI2 to P2
XD6P SEL6 VSS VSS VDD VDD drive_p6 sky130_fd_sc_hd__inv_2 $ one stage, 0.1 ns edge into two pfet gates
XD6N SEL6 VSS VSS VDD VDD drive_n6 sky130_fd_sc_hd__buf_2 $ two stages, 0.1 ns edge into two nfet gates
XM6AN HI2 drive_n6 middle6 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM6AP HI2 drive_p6 middle6 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels
XM6BN middle6 drive_n6 P2 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM6BP middle6 drive_p6 P2 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels

* path 7: UP to P2
XD7P SEL7 VSS VSS VDD VDD drive_p7 sky130_fd_sc_hd__inv_2 $ one stage, 0.1 ns edge into two pfet gates
XD7N SEL7 VSS VSS VDD VDD drive_n7 sky130_fd_sc_hd__buf_2 $ two stages, 0.1 ns edge into two nfet gates
XM7AN UP drive_n7 middle7 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM7AP UP drive_p7 middle7 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels
XM7BN middle7 drive_n7 P2 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM7BP middle7 drive_p7 P2 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels

* path 8: DOWN to P2
XD8P SEL8 VSS VSS VDD VDD drive_p8 sky130_fd_sc_hd__inv_2 $ one stage, 0.1 ns edge into two pfet gates
XD8N SEL8 VSS VSS VDD VDD drive_n8 sky130_fd_sc_hd__buf_2 $ two stages, 0.1 ns edge into two nfet gates
XM8AN DOWN drive_n8 middle8 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM8AP DOWN drive_p8 middle8 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels
XM8BN middle8 drive_n8 P2 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W for 2 kohm a path at ss, 0.9 to 1.2 V
XM8BP middle8 drive_p8 P2 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same area as the nfet, so injection cancels

* DUMMY PATH ENDS ON HI
* Each Hi gets two permanently off first gates with floating stubs, so it carries the
* three path ends that Up and Down carry.
XM0DN0 HI0 VSS stub0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first nfet
XM0DP0 HI0 VDD stub0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first pfet
XM0DN1 HI0 VSS stub0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first nfet
XM0DP1 HI0 VDD stub0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first pfet
XM1DN0 HI1 VSS stub1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first nfet
XM1DP0 HI1 VDD stub1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first pfet
XM1DN1 HI1 VSS stub1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first nfet
XM1DP1 HI1 VDD stub1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first pfet
XM2DN0 HI2 VSS stub2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first nfet
XM2DP0 HI2 VDD stub2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first pfet
XM2DN1 HI2 VSS stub2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first nfet
XM2DP1 HI2 VDD stub2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path's first pfet

* PORT-1 PATHS
* Port 1 reaches its comparator through a copy of a path that is always on, with the same two dummy ends
* on each side, so both ports carry the same capacitance, attenuation and kickback.
XM10AN TOP0 VDD port1_middle0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM10AP TOP0 VSS port1_middle0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM10BN port1_middle0 VDD Q0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM10BP port1_middle0 VSS Q0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM10DN0 TOP0 VSS top_stub0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM10DP0 TOP0 VDD top_stub0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM10EN0 Q0 VSS q_stub0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM10EP0 Q0 VDD q_stub0_0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM10DN1 TOP0 VSS top_stub0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM10DP1 TOP0 VDD top_stub0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM10EN1 Q0 VSS q_stub0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM10EP1 Q0 VDD q_stub0_1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM11AN TOP1 VDD port1_middle1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM11AP TOP1 VSS port1_middle1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM11BN port1_middle1 VDD Q1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM11BP port1_middle1 VSS Q1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM11DN0 TOP1 VSS top_stub1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM11DP0 TOP1 VDD top_stub1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM11EN0 Q1 VSS q_stub1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM11EP0 Q1 VDD q_stub1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM11DN1 TOP1 VSS top_stub1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM11DP1 TOP1 VDD top_stub1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM11EN1 Q1 VSS q_stub1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM11EP1 Q1 VDD q_stub1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM12AN TOP2 VDD port1_middle2 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM12AP TOP2 VSS port1_middle2 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM12BN port1_middle2 VDD Q2 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM12BP port1_middle2 VSS Q2 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path
XM12DN0 TOP2 VSS top_stub2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM12DP0 TOP2 VDD top_stub2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM12EN0 Q2 VSS q_stub2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM12EP0 Q2 VDD q_stub2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM12DN1 TOP2 VSS top_stub2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM12DP1 TOP2 VDD top_stub2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of a path end on Hi
XM12EN1 Q2 VSS q_stub2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P
XM12EP1 Q2 VDD q_stub2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of an off path end on P

* COMPARATOR INPUT NODES
* The comparator's first stage kicks its inputs by about 90 mV, and behind a path's resistance the kick
* difference flipped 5 mV decisions. A local capacitor on each input node holds it.
XCQ0 Q0 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, stiffens the port-1 input node
XCP0 P0 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ the same on port 2
XCQ1 Q1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, stiffens the port-1 input node
XCP1 P1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ the same on port 2
XCQ2 Q2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, stiffens the port-1 input node
XCP2 P2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ the same on port 2

* WIRES
CWUP UP VSS 10f $ estimated wire, reaches all three comparators
CWDOWN DOWN VSS 10f $ estimated wire, reaches all three comparators
CWHI0 HI0 VSS 10f $ estimated wire, matched to an array's
CWHI1 HI1 VSS 10f $ estimated wire, matched to an array's
CWHI2 HI2 VSS 10f $ estimated wire, matched to an array's
CWTOP0 TOP0 VSS 10f $ estimated wire, matched to an array's
CWTOP1 TOP1 VSS 10f $ estimated wire, matched to an array's
CWTOP2 TOP2 VSS 10f $ estimated wire, matched to an array's

.ends
