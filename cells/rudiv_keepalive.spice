* rudiv keep-alive filter, the DAC's ID/2 into OUT

.subckt rudiv_keepalive VSS IKA OUT

* common gate on VSS, body on its source
* gm/C follows the copy mirror's gate pole as the code moves, so ID/2 no
* longer runs ahead of the gate difference after a code change
XMK OUT VSS IKA IKA sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 5 pF to VSS, linear and with no supply in it
XCK IKA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends rudiv_keepalive
