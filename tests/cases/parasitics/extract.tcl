# Run in an empty folder as: magic -dnull -noconsole -rcfile RC extract.tcl, with PESPIRAL_LAYOUT
# naming the .mag without its extension
load $env(PESPIRAL_LAYOUT)
select top cell
extract style ngspice
extract do local
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o extracted.spice
quit -noprompt
