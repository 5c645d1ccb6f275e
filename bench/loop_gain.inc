* Loop gain by double injection (Middlebrook), for the .control blocks of the loop benches.
* tv = -vy/vx from the voltage run: vx on the forward side of the break, vy on the return side.
* ti = iy/ix from the current run: iy the current into the return side, ix = 1 - iy that into
* the forward side.
* The true loop gain T satisfies 1/(1 + T) = 1/(1 + tv) + 1/(1 + ti).
define loopgain(tv, ti) (tv*ti - 1)/(tv + ti + 2)
