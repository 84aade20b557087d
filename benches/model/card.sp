rudiv model: the Verilog-A model on the transfer sweep, and its bandwidth without cout
* The bench puts the model card from the block runs ahead of this deck, with
* cout at zero, so the ac run reads the pole that the photodiode and the
* load alone give the model's output resistance.
ndut vdd 0 vref d0 d1 d2 d3 d4 d5 t0 t1 t2 t3 t4 t5 out vreg rudiv_card
.include benches/model/sweep.inc

.control
alterparam code = 32
reset
alter iin dc = 10u
ac dec 40 1k 1g
meas ac gain_low find vdb(out) at=1k
let corner = gain_low - 3
meas ac bw when vdb(out)=$&corner fall=1
let rt_ohm = 10^(gain_low/20)
echo "bw_hz = $&bw"
echo "rt_ohm = $&rt_ohm"
.endc
.end
