# NV transfer: y(x) of the paper's equations against the ngspice cell
set terminal pngcairo size 720,480 font ",11"
set output "doc/nv_transfer.png"
set xlabel "x = v / Vb"
set ylabel "y = (I_{side2} - I_{side1}) / (2 I)"
set key left top
set grid
set xrange [0:*]
plot "build/sizing/nv_compare.txt" using 1:2 with lines lw 2 title sprintf("equations 12 to 14, n = %d", n), \
     "build/sizing/nv_compare.txt" using 1:3 with lines lw 2 dt 2 title "ngspice, tt, 27 C"
