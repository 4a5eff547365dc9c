* lufen-charge shaper: CR-RC network around the Miller op-amp

.subckt shaper vdd vss in out vrefs ib
xnet in sum out vss shaper_net
xamp vdd vss vrefs sum out ib shaper_amp
.ends shaper
