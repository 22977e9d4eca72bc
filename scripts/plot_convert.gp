# usage: gnuplot -e "samples='FILE'; output='PNG'; title_text='...'" scripts/plot_convert.gp
set terminal pngcairo size 720,440 font "sans,10"
set output output
set title title_text
set xlabel "input at the sampling edge (V)"
set ylabel "output code"
set yrange [-0.5:15.5]
set ytics 0,1,15
set xrange [0.73:1.07]
set grid
set key top left
plot samples using 2:4 smooth unique with steps lw 1 lc rgb "#999999" title "ideal, simulated taps", \
     samples using 2:3 with points pt 7 ps 0.5 lc rgb "#1f5fa8" title "code"
