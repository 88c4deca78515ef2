* chop deck, cut down for tests
.include /kit/continuous/models_global.spice
.include /kit/continuous/models_fet.spice
.include cells.spice
.save v(out) v(s1) v(vref) i(vt1)
.tran 0.5n 4u
.control
run
let iplate = i(vt1)
wrdata chop.txt v(out) v(s1) v(vref) iplate
.endc
.end
