* molrodamp bench fixture

.param aemf=1 atest=0 dumlevel=0 injlevel=0
.param tone1=0 freq1=207meg tone2=0 freq2=210meg toneat=0 testtone=0 testat=0
.param supplystart=1 ramp=1u asupply=0

* supply through the package
vsupply supply 0 dc {vdd} ac {asupply} pwl(0 {supplystart*vdd} {ramp} {vdd})
rsupply supply vdd 0.2

* reference current with its source resistance
iref vdd iref 100u
rref vdd iref 1meg

* rod antenna
vemf emf 0 dc 0 ac {aemf} sin(0 {tone1} {freq1} {toneat})
vemfsecond emfsecond emf dc 0 sin(0 {tone2} {freq2} {toneat})
rantenna emfsecond antenna 4
cantenna antenna rfin 4p

* tester at the TEST pin
vtest testsource 0 dc 0 ac {atest} sin(0 {testtone} {freq1} {testat})
rtest testsource test 50

* mode inputs from chip logic
vdum dumsource 0 dc {dumlevel*vdd}
rdum dumsource dum 100
vinj injsource 0 dc {injlevel*vdd}
rinj injsource inj 100

* ADC input
cload out 0 1p
