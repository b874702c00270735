* Randles cell dummy
* CE to RE 200 ohm, solution 300 ohm, charge transfer 1.3 kohm across the
* double layer, and 5 pF of pad and wire on each electrode.
.subckt cell_dummy CE RE WE cdl=1u
rcounter  CE RE 200
rsolution RE interface 300
rcharge   interface WE 1.3k
cdouble   interface WE {cdl}
cpad_ce   CE 0 5p
cpad_re   RE 0 5p
cpad_we   WE 0 5p
.ends cell_dummy
