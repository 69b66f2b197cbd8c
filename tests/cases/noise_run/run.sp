* Noise-sum case deck
.subckt unused a b
xinner a b unused_cell
.ends unused
xchop vdd vss inp inn chop chopb gatea gateb foldl psourcel chopper
xgate vdd vss inn range vref gate
.control
noise v(out) vstim dec 20 1 10k 1
.endc
.end
