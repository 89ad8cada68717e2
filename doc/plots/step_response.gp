# ------------------------------------------------------------------------
# step_response.gp   step response at both speeds, doc/step_response.png
# ------------------------------------------------------------------------
# gnuplot -e "data='build/plots'; revision='abc1234'; model_revision='abc1234'" doc/plots/step_response.gp

if (!exists("data"))     data = "build/plots"
if (!exists("revision")) revision = "unknown"
if (!exists("model_revision") || model_revision eq "") model_revision = "unknown"

files = data."/step_fast.dat ".data."/step_slow.dat ".data."/model_fast.dat ".data."/model_slow.dat"
do for [file in files] {
    if (system("test -s '".file."' && echo found") ne "found") {
        print "step_response.gp: no ".file
        exit status 1
    }
}

set terminal pngcairo size 800,500 font "DejaVu Sans,10"
set output "doc/step_response.png"

set multiplot title sprintf("Step response to a 1 V differential input step at tt (make plots, revision %s)\n{/*0.85 Transistors at tt: sampler, OTA and CMFB extracted, bias and clock generator schematics.}\n{/*0.85 Model: parameters of the tt block runs (make model-tt, revision %s). 64 periods at 1/4, 96 at 1/16.}", revision, model_revision)

set lmargin at screen 0.11
set rmargin at screen 0.97
set xrange [0:96]
set grid

# response
set tmargin at screen 0.84
set bmargin at screen 0.40
set format x ""
set ylabel "Differential output (V)"
set yrange [-0.6:0.6]
set ytics 0.25
set key right center box opaque font ",9"

# columns: period, vid, vod, ideal; the model's: period, vod
plot data."/step_fast.dat" using 1:4 with lines linewidth 5 linecolor rgb "#b9d0ec" title "a = 1/4, ideal averager", \
     data."/step_fast.dat" using 1:3 with points pointtype 7 pointsize 0.6 linecolor rgb "#1f5fa8" title "a = 1/4, transistors", \
     data."/model_fast.dat" using 1:2 with lines linewidth 1 linecolor rgb "#0b2a55" title "a = 1/4, model", \
     data."/step_slow.dat" using 1:4 with lines linewidth 5 linecolor rgb "#f2c4be" title "a = 1/16, ideal averager", \
     data."/step_slow.dat" using 1:3 with points pointtype 7 pointsize 0.6 linecolor rgb "#c0392b" title "a = 1/16, transistors", \
     data."/model_slow.dat" using 1:2 with lines linewidth 1 linecolor rgb "#5e1a13" title "a = 1/16, model"

# difference from the ideal averager
set tmargin at screen 0.37
set bmargin at screen 0.10
set format x "%g"
set xlabel "Period after the release of reset"
set ylabel "Less ideal (mV)"
set autoscale y
set ytics auto
set offsets 0, 0, graph 0.45, 0
set key right top horizontal maxrows 2 box opaque font ",9"
plot data."/step_fast.dat" using 1:(1e3*($3-$4)) with linespoints pointtype 7 pointsize 0.4 linecolor rgb "#1f5fa8" title "1/4, transistors", \
     "< paste ".data."/step_fast.dat ".data."/model_fast.dat" using 1:(1e3*($6-$4)) with lines linecolor rgb "#0b2a55" dashtype 2 title "1/4, model", \
     data."/step_slow.dat" using 1:(1e3*($3-$4)) with linespoints pointtype 7 pointsize 0.4 linecolor rgb "#c0392b" title "1/16, transistors", \
     "< paste ".data."/step_slow.dat ".data."/model_slow.dat" using 1:(1e3*($6-$4)) with lines linecolor rgb "#5e1a13" dashtype 2 title "1/16, model"

unset multiplot
