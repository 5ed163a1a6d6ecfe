power measurement with a reference that draws no current

* expect_absent analog_power_uw
* expect_absent vdd_power_uw
* expect_absent vref_energy_pj
* expect_said 1 measurements failed, so no figure is printed

* stand-in converter with a start-up glitch on SAMPLE
.subckt stand_in ground
vsample sample ground pwl(0 0 4n 0 4.1n 1.8 8n 1.8 8.1n 0
+ 30n 0 30.1n 1.8 50n 1.8 50.1n 0
+ 130n 0 130.1n 1.8 150n 1.8 150.1n 0
+ 230n 0 230.1n 1.8 250n 1.8 250.1n 0
+ 330n 0 330.1n 1.8 350n 1.8 350.1n 0
+ 430n 0 430.1n 1.8 450n 1.8 450.1n 0)
.ends

* supplies and loads
vsupply vdd 0 1.8
bload vdd 0 i=1e3*time
vreference vref_source 0 1.2
rreference vref_source vref 100

xadc 0 stand_in

.control
set num_threads=1
tran 0.5n 480n
.endc

.include ../../benches/measure/power.ctl

.end
