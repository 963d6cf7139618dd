# Beam pattern of the eight-element array from build/array/pattern.txt
set terminal pngcairo size 800,500 font ",10"
set output "doc/beam_pattern.png"
set title "Eight-element array on four slice models, steered to 30 degrees (model, tt parameters)"
set xlabel "Arrival angle (degrees)"
set ylabel "Output (dB below the peak at each offset)"
set xrange [-90:90]
set yrange [-40:2]
set xtics 15
set grid
set key bottom left box opaque noenhanced
plot for [column = 2:7] "build/array/pattern.txt" using 1:column with lines lw 1.5 \
    title columnheader(column)
