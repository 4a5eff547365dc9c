lufen-charge model_leg: resistance and capacitance of one rhigh leg of Rf
* The bench sets the leg's size and the DC level of its ends (the CSA input at rest). One leg
* carries the current, one has its body driven under a grounded body (the first legs of Rf), and
* one has its body driven from the level of its ends (the guarded legs).
.param leg_w=0.5u leg_l=123.4u rest=0.4

Vthrough_a ta 0 dc {rest} ac 1
Vthrough_b tb 0 dc {rest}
XRthrough ta tb 0 rhigh w={leg_w} l={leg_l} m=1 b=0

Vground_end ge 0 dc {rest}
Vground_body gb 0 dc 0 ac 1
XRground ge ge gb rhigh w={leg_w} l={leg_l} m=1 b=0

Vguard_end ue 0 dc {rest}
Vguard_body ub 0 dc {rest} ac 1
XRguard ue ue ub rhigh w={leg_w} l={leg_l} m=1 b=0

.control
set wr_singlescale
set wr_vecnames
op
ac lin 1 10k 10k
let resistance = 1 / real(i(vthrough_b))
let c_ground = imag(-i(vground_body)) / (2 * pi * 10k)
let c_guard = imag(-i(vguard_body)) / (2 * pi * 10k)
echo "resistance $&resistance" > leg.txt
echo "c_ground $&c_ground" >> leg.txt
echo "c_guard $&c_guard" >> leg.txt
.endc
.end
