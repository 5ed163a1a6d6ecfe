power measurement on counted codes that share their low bits

* expect_absent analog_power_uw
* expect_absent vdd_power_uw
* expect_absent comparator_power_uw
* expect_absent vref_energy_pj
* expect_said counted codes share their low four bits
* expect_said 1 measurements failed, so no figure is printed

.include common/power_signals.spice

* SAMPLE with a start-up glitch
vsample sample 0 pwl(0 0 4n 0 4.1n 1.8 8n 1.8 8.1n 0
+ 30n 0 30.1n 1.8 50n 1.8 50.1n 0
+ 130n 0 130.1n 1.8 150n 1.8 150.1n 0
+ 230n 0 230.1n 1.8 250n 1.8 250.1n 0
+ 330n 0 330.1n 1.8 350n 1.8 350.1n 0
+ 430n 0 430.1n 1.8 450n 1.8 450.1n 0)

* codes of the counted conversions
vdata7 data7 0 pwl(0 0 110n 0 110.1n 0 210n 0 210.1n 1.8 310n 1.8 310.1n 0 410n 0 410.1n 0)
vdata6 data6 0 pwl(0 0 110n 0 110.1n 0 210n 0 210.1n 0 310n 0 310.1n 1.8 410n 1.8 410.1n 0)
vdata5 data5 0 pwl(0 0 110n 0 110.1n 1.8 210n 1.8 210.1n 1.8 310n 1.8 310.1n 1.8 410n 1.8 410.1n 1.8)
vdata4 data4 0 pwl(0 0 110n 0 110.1n 0 210n 0 210.1n 0 310n 0 310.1n 1.8 410n 1.8 410.1n 1.8)
vdata3 data3 0 pwl(0 0 110n 0 110.1n 1.8 210n 1.8 210.1n 1.8 310n 1.8 310.1n 0 410n 0 410.1n 1.8)
vdata2 data2 0 pwl(0 0 110n 0 110.1n 1.8 210n 1.8 210.1n 0 310n 0 310.1n 1.8 410n 1.8 410.1n 1.8)
vdata1 data1 0 pwl(0 0 110n 0 110.1n 0 210n 0 210.1n 1.8 310n 1.8 310.1n 1.8 410n 1.8 410.1n 0)
vdata0 data0 0 pwl(0 0 110n 0 110.1n 1.8 210n 1.8 210.1n 1.8 310n 1.8 310.1n 0 410n 0 410.1n 1.8)

* comparator and its supply pin
xcomparator 0 0 0 0 vdd 0 comparator_stand_in
.probe i(xcomparator:5)

* supplies and loads
vsupply vdd 0 1.8
bload vdd 0 i=1e3*time
vreference vref_source 0 1.2
rreference vref_source vref 100
iload vref 0 1m

.control
set num_threads=1
tran 0.5n 480n
.endc

.include ../../benches/measure/power.ctl

.end
