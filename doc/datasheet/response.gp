# transresistance from IN to OUT; data, output and footer come from tcl/curves.tcl
set terminal pngcairo size 640,400 font "Sans,9"
set output output
set bmargin 5
set label 1 footer at screen 0.98, 0.03 right font "Sans,7" textcolor rgb "gray40"

set title "Transresistance |OUT/IN|, IN = ID/2"
set xlabel "Frequency (Hz)"
set ylabel "|OUT/IN| (kohm)"
set logscale xy
set format x "10^{%L}"
set xrange [1e3:1e8]
set grid xtics mxtics ytics mytics
set key bottom left

plot for [code in "8 63"] data."/response_".code.".txt" skip 1 \
    using 1:2 with lines linewidth 1.5 title "code ".code
