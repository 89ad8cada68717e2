# ------------------------------------------------------------------------
# wake_up.gp   channel wake-up at tt, doc/wake_up.png
# ------------------------------------------------------------------------
# gnuplot -e "data='RUN/plot_wake.txt'; samples='build/plots/wake.dat'; revision='abc1234'" doc/plots/wake_up.gp

if (!exists("data"))     data = "build/plots/spec/plot_wake/tt/plot_wake.txt"
if (!exists("samples"))  samples = "build/plots/wake.dat"
if (!exists("revision")) revision = "unknown"

do for [file in data." ".samples] {
    if (system("test -s '".file."' && echo found") ne "found") {
        print "wake_up.gp: no ".file
        exit status 1
    }
}

set terminal pngcairo size 800,500 font "DejaVu Sans,10"
set output "doc/wake_up.png"

# columns: time, enable, bias_ready, ready, vout_cm, vcm, clk
set multiplot title sprintf("Wake-up of the whole channel at tt (make plots, revision %s)\n{/*0.85 Transistors at tt: sampler, OTA and CMFB extracted, bias, clock generator and synthesized sequencer schematics}", revision)

set lmargin at screen 0.12
set rmargin at screen 0.97
set xrange [0:1.7]
set grid
set format x ""

# logic levels, stacked
set tmargin at screen 0.86
set bmargin at screen 0.66
unset key
set yrange [-0.3:6.1]
set ytics ("enable" 0.9, "bias\\_ready" 2.9, "ready" 4.9)
plot data using ($1*1e6):2 with lines linewidth 2 linecolor rgb "#1f5fa8", \
     data using ($1*1e6):($3+2) with lines linewidth 2 linecolor rgb "#7d3c98", \
     data using ($1*1e6):($4+4) with lines linewidth 2 linecolor rgb "#c0392b"

# common mode
set tmargin at screen 0.63
set bmargin at screen 0.40
set key right bottom box opaque
set ylabel "V"
set yrange [-0.1:1.1]
set ytics 0.25
plot data using ($1*1e6):5 with lines linewidth 1.5 linecolor rgb "#1e8449" title "output common mode", \
     data using ($1*1e6):6 with lines dashtype 2 linewidth 1.5 linecolor rgb "#444444" title "vcm"

# common-mode error
set tmargin at screen 0.37
set bmargin at screen 0.12
set ylabel "mV"
set yrange [-32:20]
set ytics 10
set format x "%g"
set xlabel "Time (us)"
set key left bottom horizontal box opaque font ",9"
plot data using ($1*1e6):(1e3*($5-$6)) with lines linewidth 1 linecolor rgb "#a3d9b1" title "output common mode less vcm", \
     samples using ($1*1e6):2 with points pointtype 7 pointsize 0.7 linecolor rgb "#1e8449" title "the same, 1 ns before each sample phase ends"

unset multiplot
