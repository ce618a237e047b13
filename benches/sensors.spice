* Bench sensors

* Hall plate
.subckt hall_plate pp pn hp hn
vsense pp nl 0
lprim nl pn 1u
vbridge top 0 2.0
rarm1 top hp 2k
rarm2 hp 0 2.008k
rarm3 top hn 2k
rarm4 hn 0 2k
fpole 0 npole vsense 1
rpole npole 0 1 noisy=0
cpole npole 0 318.31n
ghall hn hp npole 0 5u
.ends hall_plate

* Pick-up coil
.subckt pickup_coil pp pn cp cn spread=1
vsense pp nl 0
lprim nl pn 1u
lcoil na cn 1u
kmutual lprim lcoil {0.043*spread}
rcoil cp na 10
ccoil cp cn 10p
.ends pickup_coil
