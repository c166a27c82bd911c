# run inside magic after 'set mag' and 'set work': reads a built layout back
cd $work
load $mag
select top cell
drc on
drc check
drc catchup
puts "readback drc [drc listall count total]"
extract all
ext2spice lvs
ext2spice -o readback.spice
quit -noprompt
