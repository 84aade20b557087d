# OUT against IN at four codes; data, output and footer come from tcl/curves.tcl
set terminal pngcairo size 640,400 font "Sans,9"
set output output
set bmargin 5
set label 1 footer at screen 0.98, 0.03 right font "Sans,7" textcolor rgb "gray40"

set title "OUT against IN, tt 1.8 V 27 C"
set xlabel "IN (uA)"
set ylabel "OUT (V)"
set xrange [0:64]
set yrange [0:*]
set grid
set key bottom right

plot for [code in "8 16 32 63"] data."/transfer_".code.".txt" skip 1 \
    using (1e6*$1):2 with lines linewidth 1.5 title "code ".code
