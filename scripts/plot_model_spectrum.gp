# usage: gnuplot -e "spectrum='FILE'; output='PNG'; title_text='...'" scripts/plot_model_spectrum.gp
set terminal pngcairo size 640,400 font "sans,10"
set output output
set title title_text
set xlabel "frequency (MHz)"
set ylabel "power (dBFS)"
set xrange [0:500]
set grid
unset key
floor_db = -100
set yrange [floor_db:5]
plot spectrum using 1:(floor_db):(0):($2 - floor_db) with vectors nohead lw 1 lc rgb "#1f5fa8"
