# transresistance against code from the model record; data, output and footer from make records
set terminal pngcairo size 640,400 font "Sans,9"
set output output
set bmargin 5
set label 1 footer at screen 0.98, 0.03 right font "Sans,7" textcolor rgb "gray40"

set title "Transresistance against code, tt 1.8 V 27 C"
set xlabel "code"
set ylabel "transresistance (kohm)"
set logscale y
set xrange [8:63]
set grid
set key top right

plot data."/transresistance.txt" skip 1 using 1:2 with linespoints pointsize 0.5 linewidth 1.5 title "model", \
    1000.0/6.0/x with lines dashtype 2 title "0.167 V / ID"
