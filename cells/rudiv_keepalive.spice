* rudiv keep-alive filter, the DAC's ID/2 into OUT

.subckt rudiv_keepalive VSS IKA OUT

* common gate on VSS, body on its source
* 1/gm with XCK sets the filter's pole, and it falls with the square root of
* the keep-alive as the copy mirror's gate pole does, so ID/2 follows the
* gate difference after a code change instead of leading it by 0.2 us
XMK OUT VSS IKA IKA sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 5 pF to VSS, linear and with no supply in it
XCK IKA VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends rudiv_keepalive
