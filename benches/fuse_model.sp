* bench fuse: in series with a link, about 1 ohm until it has carried more than 10 mA for
* about 20 ns, then 10 kohm for good. state runs from 0 (intact) to 1 (blown); past 0.5 it
* runs on to 1 whatever the current, so a link never stops half blown. The state's source
* is off in the operating point (time = 0), where state = 0 and state = 1.05 would both be
* solutions, so every bench starts from intact links.
.subckt bench_fuse top bottom state tau=15n cstate=1p r_intact=1 r_blown=10k i_blow=10m
b_link top bottom i = v(top, bottom) / (r_intact + (r_blown - r_intact) * 0.5 * (1 + tanh(40 * (v(state) - 0.8))))
b_state 0 state i = u(time - 1p) * cstate / tau * (1.05 - v(state)) * max(0.5 * (1 + tanh(40 * (v(state) - 0.5))), 0.5 * (1 + tanh((abs(v(top, bottom)) / (r_intact + (r_blown - r_intact) * 0.5 * (1 + tanh(40 * (v(state) - 0.8)))) - i_blow) / 0.5m)))
c_state state 0 {cstate}
r_state state 0 1e12
.ends bench_fuse
