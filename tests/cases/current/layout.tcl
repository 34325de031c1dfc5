# Drawn case of the current check

# Paint a bus, a large via2 box, a TopMetal1 rail and a TopVia1 box
dz::conduct metal2 {0 0 10.45 0.9} BUS 1 x
dz::conduct via2 {0 2 1.5 3.5} BUS 1 -
dz::conduct metal6 {0 5 20 7} TOP 1 x
dz::conduct via5 {0 10 2 11.26} TOP 1 -
