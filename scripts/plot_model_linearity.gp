# usage: gnuplot -e "linearity='FILE'; output='PNG'; title_text='...'" scripts/plot_model_linearity.gp
set terminal pngcairo size 640,400 font "sans,10"
set output output
set title title_text
set xlabel "code"
set ylabel "LSB"
set xrange [0.5:14.5]
set xtics 1,1,14
set grid
set key top right
set style fill solid 0.6
set boxwidth 0.4
plot linearity using ($1 - 0.2):2 with boxes lc rgb "#1f5fa8" title "DNL", \
     linearity using ($1 + 0.2):3 with boxes lc rgb "#c8553d" title "INL"
