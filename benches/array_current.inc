* Array currents from the core's ammeters, for the control section of a deck whose core is xdut
* The sense units and the replica stacks share the array supply pins, so their currents come off. A new
* replica pin adds one term to its side. A transient deck must save every ammeter read here.
let replica_p = i(v.xdut.vam_rp) + i(v.xdut.vam_fp) + i(v.xdut.vam_rpd) + i(v.xdut.vam_fpd)
let replica_n = i(v.xdut.vam_rn) + i(v.xdut.vam_fn) + i(v.xdut.vam_rnd) + i(v.xdut.vam_fnd)
let array_p = i(v.xdut.vam_vddo) - i(v.xdut.vam_sp) - replica_p
let array_n = i(v.xdut.vam_vsso) - i(v.xdut.vam_sn) - replica_n
let iq = (array_p + array_n) / 2
