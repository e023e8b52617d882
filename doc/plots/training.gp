# Training trace of the logic on the link model at one corner, from the CSVs that orgalow_model
# writes in its run folder.
#   make margin CORNER=tt
if (!exists("data")) data = 'build/signoff/orgalow.sim.model/spec/model/tt/training.csv'
if (!exists("codes")) codes = 'build/signoff/orgalow.sim.model/spec/model/tt/training_codes.csv'
if (!exists("output")) output = 'doc/plots/training_tt.png'
if (!exists("corner")) corner = 'tt'

set terminal pngcairo size 720,640 font "sans,10"
set output output
set multiplot layout 3,1 title sprintf("Read training in the logic on the link model, %s, 1.6 Gb/s, afen high", corner)
set ylabel "DQ"
set yrange [-0.7:7.7]
set ytics 0,1,7
set grid xtics
set key off
set style fill solid 1.0 noborder

# each passing code point is a bar on its DQ's row; the trained code is a black mark
set title "1. DQS delay at Vref code 19" font "sans,9"
set xlabel "DQS delay code"
set xrange [-1:128]
plot data using ($1 == 0 && $4 == 1 ? $2 : 1/0):3:(0.5):(0.35) with boxxyerror linecolor rgb "#1f4e9c"

set title "2. Vref at the centre of that run" font "sans,9"
set xlabel "Vref code"
set xrange [-1:64]
plot data using ($1 == 1 && $4 == 1 ? $2 : 1/0):3:(0.5):(0.35) with boxxyerror linecolor rgb "#1f4e9c", \
     codes using 3:1 with points pointtype 7 pointsize 0.8 linecolor rgb "black"

set title "5. DQS delay again at the chosen Vref and fd" font "sans,9"
set xlabel "DQS delay code"
set xrange [-1:128]
plot data using ($1 == 4 && $4 == 1 ? $2 : 1/0):3:(0.5):(0.35) with boxxyerror linecolor rgb "#1f4e9c", \
     codes using 2:1 with points pointtype 7 pointsize 0.8 linecolor rgb "black"
unset multiplot
