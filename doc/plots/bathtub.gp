# Bathtub of the link model at one corner, from the CSV that orgalow_model writes in its run folder.
#   make margin CORNER=tt
if (!exists("data")) data = 'build/signoff/orgalow.sim.model/spec/model/tt/bathtub.csv'
if (!exists("output")) output = 'doc/plots/bathtub_tt.png'
if (!exists("corner")) corner = 'tt'

set terminal pngcairo size 720,440 font "sans,10"
set output output
set title sprintf("Read bathtub from the link model, %s, 1.6 Gb/s", corner)
set bmargin 5
set label 1 "estimate: 3 mV rms noise at the CTLE input, 3 ps rms DQS jitter, 32 BL16 reads a DQ" at screen 0.01,0.03 font "sans,8"
set xlabel "phase from the clock crossing at the sampler (ps)"
set ylabel "estimated bit error rate"
set logscale y
set format y "1e%T"
set yrange [1e-18:1]
set xrange [-625:625]
set grid
set key bottom right
set arrow 1 from -625,1e-12 to 625,1e-12 nohead dashtype 2 linecolor rgb "gray40"

plot data using 1:2 with lines linewidth 2 linecolor rgb "#1f4e9c" title "DQ0", \
     data using 1:3 with lines linewidth 1.5 linecolor rgb "#c0392b" title "worst DQ"
