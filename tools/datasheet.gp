# Common settings of the datasheet's plots, read before each plot's own lines.
set terminal pngcairo size 900,560 font "Sans,10" noenhanced
set encoding utf8
set grid lc rgb "#d0d0d0"
set key outside right top
set border lc rgb "#404040"

# CORNERS
# In the order of the corners in the limits: tt, ss_cold, ff_hot_lowv,
# ss_hot_fastpass, ff_cold_slowpass. Temperatures take the first three.
set linetype 1 lc rgb "#202020" lw 2 pt 7 ps 0.8
set linetype 2 lc rgb "#1f5fa8" lw 2 pt 5 ps 0.8
set linetype 3 lc rgb "#c0392b" lw 2 pt 9 ps 0.9
set linetype 4 lc rgb "#e08a1e" lw 2 pt 13 ps 0.9
set linetype 5 lc rgb "#8e44ad" lw 2 pt 11 ps 0.9
