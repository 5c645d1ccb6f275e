* The combination of the two double-injection runs that the loop benches use.
* tv = -vy/vx from the voltage run: vx on the forward side of the break, vy on the return side.
* ti = iy/ix from the current run: iy the current into the return side, ix = 1 - iy that into
* the forward side.
define loopgain(tv, ti) (tv*ti + 1)/(tv + ti)
