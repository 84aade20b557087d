# power-up after the supply ramp; data, output and footer come from tcl/curves.tcl
set terminal pngcairo size 640,400 font "Sans,9"
set output output
set bmargin 5
set label 1 footer at screen 0.98, 0.03 right font "Sans,7" textcolor rgb "gray40"

set title "Power-up, code 32, IN = 16 uA from 11 us"
set xlabel "Time (us)"
set ylabel "Voltage (V)"
set xrange [0:200]
set yrange [0:2]
set grid
set key top right

plot data."/powerup.txt" skip 1 using (1e6*$1):2 with lines linewidth 1.5 title "VDD", \
     "" skip 1 using (1e6*$1):3 with lines linewidth 1.5 title "VREG", \
     "" skip 1 using (1e6*$1):4 with lines linewidth 1.5 title "OUT"
