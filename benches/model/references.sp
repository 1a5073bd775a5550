* model benches: IREF, supplies, bias running and the DAC idle on its master line

xiref iref 0 iref_source
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vzero zero 0 0
xbias iref en enb ibdac ibota vcas vpre vdd 0 bias
xdac zero zero zero zero zero zero vdd vdd vdd vdd vdd vdd en enb en enb ibdac ioff vsink tap1 tap2 tap3 0 vdd 0 dac
