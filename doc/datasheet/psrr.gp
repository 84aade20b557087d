# supply rejection from VDD to OUT; data, output and footer come from tcl/curves.tcl
set terminal pngcairo size 640,400 font "Sans,9"
set output output
set bmargin 5
set label 1 footer at screen 0.98, 0.03 right font "Sans,7" textcolor rgb "gray40"

set title "Supply rejection from VDD to OUT, code 32, IN = 10 uA"
set xlabel "Frequency (Hz)"
set ylabel "Rejection (dB)"
set logscale x
set format x "10^{%L}"
set xrange [10:1e7]
set yrange [0:*]
set grid xtics mxtics ytics
set key off

plot data."/psrr.txt" skip 1 using 1:2 with lines linewidth 1.5
