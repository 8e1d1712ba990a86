source layout/parts/cmfb.tcl
draw_cmfb
file mkdir build/layout
cd build/layout
writeall force
gds write cmfb.gds
quit -noprompt
