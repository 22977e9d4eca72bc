# usage: gnuplot -e "samples='FILE'; output='PNG'; title_text='...'" scripts/plot_model_codes.gp
set terminal pngcairo size 640,400 font "sans,10"
set output output
set title title_text
set xlabel "input at the sampling edge (V)"
set ylabel "output code"
set yrange [-0.5:15.5]
set ytics 0,1,15
set grid
set key top left
plot samples using 1:3 with steps lw 1 lc rgb "#999999" title "ideal, live references", \
     samples using 1:2 every 16 with points pt 7 ps 0.3 lc rgb "#1f5fa8" title "code, every 16th sample"
