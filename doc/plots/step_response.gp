# ------------------------------------------------------------------------
# step_response.gp   step response at both speeds, doc/step_response.png
# ------------------------------------------------------------------------
# gnuplot -e "data='build/plots'; revision='abc1234'" doc/plots/step_response.gp

if (!exists("data"))     data = "build/plots"
if (!exists("revision")) revision = "unknown"
if (!exists("model"))    model = 0

files = data."/step_fast.dat ".data."/step_slow.dat"
do for [file in files] {
    if (system("test -s '".file."' && echo found") ne "found") {
        print "step_response.gp: no ".file
        exit status 1
    }
}

set terminal pngcairo size 800,500 font "DejaVu Sans,10"
set output "doc/step_response.png"

set title sprintf("Step response of a 1 V differential input step at tt (make plots, revision %s)\n{/*0.85 Transistors: leaves extracted at tt, 64 periods at 1/4 and 96 at 1/16, vout sampled 1 ns before each sample phase ends}", revision)
set xlabel "Period after the release of reset"
set ylabel "Differential output (V)"
set xrange [0:96]
set yrange [-0.6:0.6]
set ytics 0.25
set grid
set key right center box opaque

# columns: period, vid, vod, ideal
plot data."/step_fast.dat" using 1:4 with lines linewidth 4 linecolor rgb "#a9c4e6" title "a = 1/4, ideal averager", \
     data."/step_fast.dat" using 1:3 with points pointtype 7 pointsize 0.6 linecolor rgb "#1f5fa8" title "a = 1/4, transistors", \
     data."/step_slow.dat" using 1:4 with lines linewidth 4 linecolor rgb "#efb5ae" title "a = 1/16, ideal averager", \
     data."/step_slow.dat" using 1:3 with points pointtype 7 pointsize 0.6 linecolor rgb "#c0392b" title "a = 1/16, transistors"
