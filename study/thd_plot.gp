# THD against input amplitude, one input driven, in the integrator
set terminal pngcairo size 720,480 font ",11"
set output "doc/dota_thd.png"
set xlabel "input amplitude, inp alone (Vpp)"
set ylabel "THD of outp (dB)"
set key left top
set grid
set xrange [0:1.05]
plot "build/study/thd_amplitude.txt" using 1:2 with linespoints lw 2 pt 7 title "dota\\_nv, Nedungadi-Visvanathan input", \
     "build/study/thd_amplitude.txt" using 1:3 with linespoints lw 2 pt 5 dt 2 title "dota\\_conv, conventional pair", \
     -40 with lines lw 1 lc rgb "gray" title "-40 dB"
