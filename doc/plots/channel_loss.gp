# Channel loss and crosstalk, plotted from the CSV that channel_check writes from its AC run.
# From the repository root, after make build:
#   build/cmake/bin/channel_check build/channel/plot channel/channel.spice
#   gnuplot doc/plots/channel_loss.gp
if (!exists("data")) data = 'build/channel/plot/channel_loss.csv'
if (!exists("output")) output = 'doc/channel_loss.png'

set terminal pngcairo size 720,440 font "sans,10"
set output output
set title "Channel DQ line, 40 ohm ports"
set bmargin 5
set label 1 "data: channel\\_check AC run of channel/channel.spice in ngspice, 10 MHz steps" at screen 0.01,0.03 font "sans,8"
set xlabel "frequency (GHz)"
set ylabel "magnitude (dB)"
set xrange [0:4]
set yrange [-70:0]
set grid
set key bottom right

set arrow 1 from 0.8,-70 to 0.8,0 nohead dashtype 2 linecolor rgb "gray40"
set label 2 "800 MHz" at 0.83,-67

plot data using 1:2 with lines linewidth 2 linecolor rgb "#1f4e9c" title "insertion loss |S21|", \
     data using 1:3 with lines linewidth 1.5 linecolor rgb "#c0392b" title "NEXT, one neighbour", \
     data using 1:4 with lines linewidth 1.5 linecolor rgb "#27864a" title "FEXT, one neighbour", \
     data using (abs($1 - 0.8) < 1e-3 ? $1 : NaN):2:(sprintf("%.2f dB", $2)) with labels point pointtype 7 \
          linecolor rgb "#1f4e9c" offset 4.5,-0.9 notitle
