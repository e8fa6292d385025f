# ----------------------------------------------------------------------
# plots.gp  datasheet plots from signoff sim runs
# ----------------------------------------------------------------------
# usage: gnuplot -e "sim='build/signoff/arlight.sim'; out='doc/plots'; commit='LABEL'" doc/plots.gp

set terminal pngcairo size 720,420 font "sans,10"
set grid

high = "#1f4e9c"
low  = "#b3401b"

runs(bench)      = sim.".".bench."/spec/".bench
values(bench)    = sim.".".bench."/spec/values.csv"
rows(bench, key) = int(system(sprintf("grep -c '^%s' %s", key, values(bench))))
byline(corners)  = sprintf("signoff sim at %s, commit %s, extracted blocks", corners, commit)

# "tt iamb=5u" in values.csv to 5 (uA)
ambient(where) = (level = where[strstrt(where, "=") + 1:], \
                  level[strlen(level):] eq "u" ? real(level[:strlen(level) - 1]) : 1e6 * real(level))

# ----------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------
# signoff sim names a run of --at iamb=0 with "iamb_0.0", and a row's own 0 with "iamb_0".
files = ""
do for [run in "tt_iamb_0.0 ss_hot_iamb_0.0 ff_cold_iamb_0.0"] {
  files = files." ".runs("ac")."/".run."/zt.txt"
}
do for [run in "tt_iamb_0.0 tt_iamb_5u tt_iamb_20u tt_iamb_50u"] {
  files = files." ".runs("noise")."/".run."/irn.txt"
}
do for [run in "tt_iamb_0 tt_iamb_50u"] {
  files = files." ".runs("step")."/".run."/step.txt"
}
do for [side in "high low"] {
  files = files." ".runs("link")."/tt_iamb_50u/link_".side.".txt"
}
files = files." ".runs("powerup")."/tt/acquisition.txt"
files = files." ".values("noise")." ".values("ripple")

do for [file in files] {
  if (system("test -s ".file." && echo found") ne "found") {
    print "plots.gp: no ".file
    exit status 1
  }
}

# Every run of a sweep must have left its figure, because a voided run only
# leaves a gap in values.csv.
if (rows("noise", "noise,tt") != 7) {
  print "plots.gp: noise runs missing in ".values("noise")
  exit status 1
}
do for [key in "ripple_high,tt ripple_low,tt ripple_high,ss_hot ripple_low,ss_hot"] {
  if (rows("ripple", key) != 6) {
    print "plots.gp: ".key." runs missing in ".values("ripple")
    exit status 1
  }
}

# ----------------------------------------------------------------------
# transimpedance
# ----------------------------------------------------------------------
set output out."/transimpedance.png"
set logscale x
set format x "10^{%L}"
set xrange [1e3:1e9]
set yrange [20:95]
set xlabel "frequency (Hz)"
set ylabel "|Zt| (dBOhm)"
set key bottom left
set title "Transimpedance in the dark, both ranges\n".byline("tt, ss\\_hot and ff\\_cold")
zt(corner) = runs("ac")."/".corner."_iamb_0.0/zt.txt"
plot zt("tt")      using 1:2 skip 1 with lines lw 2      lc rgb high title "high range, tt", \
     zt("ss_hot")  using 1:2 skip 1 with lines lw 2 dt 2 lc rgb high title "high range, ss\\_hot", \
     zt("ff_cold") using 1:2 skip 1 with lines lw 2 dt 3 lc rgb high title "high range, ff\\_cold", \
     zt("tt")      using 1:3 skip 1 with lines lw 2      lc rgb low  title "low range, tt", \
     zt("ss_hot")  using 1:3 skip 1 with lines lw 2 dt 2 lc rgb low  title "low range, ss\\_hot", \
     zt("ff_cold") using 1:3 skip 1 with lines lw 2 dt 3 lc rgb low  title "low range, ff\\_cold"

# ----------------------------------------------------------------------
# differential transimpedance
# ----------------------------------------------------------------------
set output out."/transimpedance_diff.png"
set ylabel "|OUTP - OUTN| per unit photocurrent (dBOhm)"
set title "Differential transimpedance at the ADC driver, in the dark\n".byline("tt, ss\\_hot and ff\\_cold")
plot zt("tt")      using 1:4 skip 1 with lines lw 2      lc rgb high title "high range, tt", \
     zt("ss_hot")  using 1:4 skip 1 with lines lw 2 dt 2 lc rgb high title "high range, ss\\_hot", \
     zt("ff_cold") using 1:4 skip 1 with lines lw 2 dt 3 lc rgb high title "high range, ff\\_cold", \
     zt("tt")      using 1:5 skip 1 with lines lw 2      lc rgb low  title "low range, tt", \
     zt("ss_hot")  using 1:5 skip 1 with lines lw 2 dt 2 lc rgb low  title "low range, ss\\_hot", \
     zt("ff_cold") using 1:5 skip 1 with lines lw 2 dt 3 lc rgb low  title "low range, ff\\_cold"

# ----------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------
set terminal pngcairo size 960,420 font "sans,10"
set output out."/noise.png"
set multiplot layout 1,2 title "Input-referred noise, high range\n".byline("tt")

irn(run) = runs("noise")."/tt_iamb_".run."/irn.txt"
set title "Density"
set logscale xy
set format x "10^{%L}"
set format y "%g"
set xrange [1e4:1.5e7]
set yrange [*:*]
set xlabel "frequency (Hz)"
set ylabel "noise current (pA/sqrt(Hz))"
set key top right
plot irn("0.0") using 1:($2*1e12) skip 1 with lines lw 2 lc rgb "#222222" title "dark", \
     irn("5u")  using 1:($2*1e12) skip 1 with lines lw 2 lc rgb "#1f4e9c" title "5 uA ambient", \
     irn("20u") using 1:($2*1e12) skip 1 with lines lw 2 lc rgb "#2e8b57" title "20 uA ambient", \
     irn("50u") using 1:($2*1e12) skip 1 with lines lw 2 lc rgb "#b3401b" title "50 uA ambient"

# values.csv columns: row, where, value, unit, netlist
set title "Integrated, 10 kHz to 15 MHz"
unset logscale xy
set format x "%g"
set xrange [-2:52]
set yrange [0:*]
set xlabel "ambient current (uA)"
set ylabel "noise current (nA rms)"
set datafile separator ","
plot "< grep '^noise,tt' ".values("noise") using (ambient(strcol(2))):3 \
     with linespoints lw 2 pt 7 lc rgb high notitle
set datafile separator whitespace

unset multiplot

# ----------------------------------------------------------------------
# 120 Hz rejection
# ----------------------------------------------------------------------
set terminal pngcairo size 720,420 font "sans,10"
set output out."/rejection.png"
set title "120 Hz rejection below midband, both ranges\n".byline("tt and ss\\_hot")
set logscale x
set xrange [0.8:60]
set xtics ("1" 1, "2" 2, "5" 5, "10" 10, "20" 20, "50" 50)
set yrange [*:*]
set xlabel "ambient current (uA)"
set ylabel "rejection (dB)"
set key bottom right
set datafile separator ","
rejection(key) = "< grep '^".key."' ".values("ripple")
plot rejection("ripple_high,tt")     using (ambient(strcol(2))):3 with linespoints lw 2      pt 7 lc rgb high title "high range, tt", \
     rejection("ripple_high,ss_hot") using (ambient(strcol(2))):3 with linespoints lw 2 dt 2 pt 6 lc rgb high title "high range, ss\\_hot", \
     rejection("ripple_low,tt")      using (ambient(strcol(2))):3 with linespoints lw 2      pt 5 lc rgb low  title "low range, tt", \
     rejection("ripple_low,ss_hot")  using (ambient(strcol(2))):3 with linespoints lw 2 dt 2 pt 4 lc rgb low  title "low range, ss\\_hot"
set datafile separator whitespace

# ----------------------------------------------------------------------
# step response
# ----------------------------------------------------------------------
# Each curve is referred to its own mean over the 100 ns before the edge at 1 us.
set output out."/step.png"
set title "Step response at OUT, 20 mV in each range\n".byline("tt")
unset logscale x
set format x "%g"
set xrange [-20:200]
set yrange [*:*]
set xtics autofreq
set xlabel "time after the input step (ns)"
set ylabel "OUT - level before the step (mV)"
set key top right
wave(run) = runs("step")."/tt_iamb_".run."/step.txt"
before(t, v) = (t >= 0.9e-6 && t < 1e-6) ? v : NaN
stats wave("0")   using (before($1, $2)) skip 1 nooutput name "dark_high"
stats wave("0")   using (before($1, $3)) skip 1 nooutput name "dark_low"
stats wave("50u") using (before($1, $2)) skip 1 nooutput name "lit_high"
stats wave("50u") using (before($1, $3)) skip 1 nooutput name "lit_low"
since(t) = (t - 1e-6)*1e9
plot wave("0")   using (since($1)):(($2 - dark_high_mean)*1e3) skip 1 with lines lw 2      lc rgb high title "high range, dark", \
     wave("50u") using (since($1)):(($2 - lit_high_mean)*1e3)  skip 1 with lines lw 2 dt 2 lc rgb high title "high range, 50 uA ambient", \
     wave("0")   using (since($1)):(($3 - dark_low_mean)*1e3)  skip 1 with lines lw 2      lc rgb low  title "low range, dark", \
     wave("50u") using (since($1)):(($3 - lit_low_mean)*1e3)   skip 1 with lines lw 2 dt 2 lc rgb low  title "low range, 50 uA ambient"

# ----------------------------------------------------------------------
# link waveform
# ----------------------------------------------------------------------
set output out."/link.png"
set xrange [13:15]
set yrange [-0.45:0.45]
set xlabel "time (us)"
set ylabel "OUT - VREF (V)"
set key top left opaque box
set title "PRBS-7 Manchester at 10 Mb/s, 50 uA ambient, 0.5 Vpp at OUT\n".byline("tt")
plot runs("link")."/tt_iamb_50u/link_high.txt" using ($1*1e6):($2-$3) skip 1 with lines lw 1.5 lc rgb high title "high range", \
     runs("link")."/tt_iamb_50u/link_low.txt"  using ($1*1e6):($2-$3) skip 1 with lines lw 1.5 lc rgb low  title "low range"

# ----------------------------------------------------------------------
# acquisition
# ----------------------------------------------------------------------
set output out."/acquisition.png"
set xrange [-2:20]
set yrange [-1.0:1.0]
set xlabel "time after the ambient step starts (us)"
set ylabel "OUT - VREF (V)"
set key bottom right opaque box
set title "Ambient steps of 50 uA with 1 us edges\n".byline("tt")
set object 1 rect from -2,-0.2 to 20,0.2 fc rgb "#e8e8e8" fs solid noborder behind
since(t) = (t - 10e-6)*1e6
wave = runs("powerup")."/tt/acquisition.txt"
plot wave using (since($1)):2 skip 1 with lines lw 2      lc rgb high title "high range, 0 to 50 uA", \
     wave using (since($1)):4 skip 1 with lines lw 2 dt 2 lc rgb high title "high range, 50 to 0 uA", \
     wave using (since($1)):3 skip 1 with lines lw 2      lc rgb low  title "low range, 0 to 50 uA", \
     wave using (since($1)):5 skip 1 with lines lw 2 dt 2 lc rgb low  title "low range, 50 to 0 uA"
unset object 1
