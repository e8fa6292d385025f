# ----------------------------------------------------------------------
# plots.gp  datasheet plots from the tt sign-off benches
# ----------------------------------------------------------------------
# usage: gnuplot -e "ac='DIR'; link='DIR'; out='DIR'" scripts/plots.gp
# ac holds the ac bench's run folders, link the link bench's.

set terminal pngcairo size 720,420 font "sans,10"
set grid
set key bottom left

# transimpedance
set output out."/transimpedance.png"
set logscale x
set format x "10^{%L}"
set xrange [1e3:1e9]
set yrange [20:95]
set xlabel "frequency (Hz)"
set ylabel "|Zt| (dBOhm)"
set title "Transimpedance at tt, both ranges, extracted core"
plot ac."/tt_iamb_0/zt.txt"   using 1:2 skip 1 with lines lw 2 lc rgb "#1f4e9c" title "high range, dark", \
     ac."/tt_iamb_50u/zt.txt" using 1:2 skip 1 with lines lw 2 dt 2 lc rgb "#1f4e9c" title "high range, 50 uA ambient", \
     ac."/tt_iamb_0/zt.txt"   using 1:3 skip 1 with lines lw 2 lc rgb "#b3401b" title "low range, dark", \
     ac."/tt_iamb_50u/zt.txt" using 1:3 skip 1 with lines lw 2 dt 2 lc rgb "#b3401b" title "low range, 50 uA ambient"

# link waveform
set output out."/link.png"
unset logscale x
set format x "%g"
set xrange [13:15]

set key top left opaque box
set yrange [-0.45:0.45]
set xlabel "time (us)"
set ylabel "OUT - VREF (V)"
set title "PRBS-7 Manchester at 10 Mb/s, tt, 50 uA ambient, 0.5 Vpp at OUT, extracted core"
plot link."/tt_iamb_50u/link_high.txt" using ($1*1e6):($2-$3) skip 1 with lines lw 1.5 lc rgb "#1f4e9c" title "high range", \
     link."/tt_iamb_50u/link_low.txt"  using ($1*1e6):($2-$3) skip 1 with lines lw 1.5 lc rgb "#b3401b" title "low range"
