* Supply, clock, enable and reference current of every bench

vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 4.8n 10n)
rclk clk_source clk 50
ven en_source 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_source en 50

* 20 uA into the pin from a source of 10 Mohm and 1 pF that saturates near the
* supply. A plain diode stands for the source's compliance, because the kit's
* pd2nw diode here stalls every Newton step of the transient.
iref_source vdd iref 20u
rref_source vdd iref 10meg
cref_source iref vss 1p
dref_compliance iref vdd compliance
.model compliance d is=1e-14 n=1
