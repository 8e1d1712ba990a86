file mkdir build/layout
cd build/layout
source ../../layout/parts/int1_sw.tcl
set size [draw_int1_sw]
puts "int1_sw size $size um"
writeall force
gds write int1_sw.gds
quit -noprompt
