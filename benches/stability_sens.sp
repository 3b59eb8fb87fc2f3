Rovant sensor channel stability: its tia loops, split at the amplifier outputs, with the mixer held in each phase
.include build/xschem/bias.spice
.include benches/loop_bench.inc
.include benches/sens_loops.inc

.control
set loops = ( 1 2 3 4 )
let sg1 = -1
let sg2 = 1
let sg3 = -1
let sg4 = 1
.endc
.include benches/tian.inc
.end
