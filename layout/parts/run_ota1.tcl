source layout/parts/ota1.tcl
draw_ota1
file mkdir build/layout
cd build/layout
writeall force
gds write ota1.gds
quit -noprompt
