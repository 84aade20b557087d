* THD of OUT over four whole periods of the 100 kHz tone, from tstart
.control
set num_threads=1
save v(out) v(vreg)
let tstop = tstart + 40u
tran 20n $&tstop $&tstart 20n
linearize v(out)
let samples = length(time) - 1
let t = time[0,samples-1]
let y = v(out)[0,samples-1]
let omega = 2*pi*100e3
let a1 = mean(y*cos(omega*t))
let b1 = mean(y*sin(omega*t))
let fundamental = sqrt(a1^2 + b1^2)
let harmonics = 0
let order = 2
while order <= 5
  let harmonics = harmonics + mean(y*cos(order*omega*t))^2 + mean(y*sin(order*omega*t))^2
  let order = order + 1
end
let thd_pct = 100*sqrt(harmonics)/fundamental
let tone_mv = 2e3*fundamental
echo "thd_pct = $&thd_pct"
echo "tone_mv = $&tone_mv"
.endc
