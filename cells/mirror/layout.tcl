# Mirror reference cell

# Draw a 1:4 mirror with its replica, output and replica units alternating around the reference.
# At 85 C the bench's 100 uA reference grows to about 120 uA, so OUT and REP carry 0.48 mA
# each and the source bus 1.08 mA.
set mirror_parameters {width 2.0 length 0.5 fingers 2 ratio 4 pattern APAPRPAPA replica 1 dummies 1 output_track 0.5 reference_track 0.5 replica_track 0.5 source_track 1.0 drain_cuts 1 source_cuts 1}
dz::mirror {*}$mirror_parameters
