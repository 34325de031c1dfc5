# Mirror reference cell

# Draw a 1:4 mirror with its replica, output and replica units alternating around the reference
set mirror_parameters {width 2.0 length 0.5 fingers 2 ratio 4 pattern APAPRPAPA replica 1 dummies 1}
dz::mirror {*}$mirror_parameters
