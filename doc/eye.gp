# ----------------------------------------------------------------------
# eye.gp  model eye diagram of both ranges
# ----------------------------------------------------------------------
# usage: gnuplot -e "eye='build/eye'; out='doc/plots/eye.png'; corner='tt'; commit='LABEL'" doc/eye.gp

set terminal pngcairo size 960,440 font "sans,10"
set output out

high = "#d01f4e9c"
low  = "#d0b3401b"

traces(range) = eye."/".range."_eye.txt"
result(range) = eye."/".range.".txt"
figure(range, name) = real(system(sprintf("sed -n 's/^%s *= *//p' %s", name, result(range))))

# ----------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------

do for [file in traces("high")." ".traces("low")." ".result("high")." ".result("low")] {
  if (system("test -s ".file." && echo found") ne "found") {
    print "eye.gp: no ".file
    exit status 1
  }
}

ambient = figure("high", "ambient_mean_ua")
depth   = 100*figure("high", "flicker_depth")
every   = system(sprintf("sed -n '1s/.*every \\([0-9]*\\) chips.*/\\1/p' %s", traces("high")))

panel(range) = sprintf("%s range, %g uApp\nopening %.0f mV by %.1f ns, %d errors in %d bits", range, \
                       figure(range, "signal_ipp_ua"), figure(range, "eye_vertical_mv"), \
                       figure(range, "eye_horizontal_ns"), figure(range, "bit_errors"), figure(range, "bits"))

# ----------------------------------------------------------------------
# eye
# ----------------------------------------------------------------------

set multiplot layout 1,2 title sprintf("PRBS-15 Manchester at 10 Mb/s, 15 MHz LED, %g uA ambient with %g%% flicker at 120 Hz\nmodel at %s, commit %s, one trace every %s chips", \
                                       ambient, depth, corner, commit, every)
set grid
set xrange [-50:50]
set yrange [-350:350]
set xtics 10
set xlabel "time from the sampling phase (ns)"
set ylabel "OUT - VREF (mV)"

set title panel("high")
plot traces("high") using 1:2 with lines lw 0.5 lc rgb high notitle

set title panel("low")
plot traces("low") using 1:2 with lines lw 0.5 lc rgb low notitle

unset multiplot
