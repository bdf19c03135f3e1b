* START NEAR LOCK
* EN is high from the start, so the operating point already holds the bias settled and
* BIAS_OK high, and both ramps start at ground. Until 2 us a bench switch holds V_TH at
* 1.82 V_R, between its lock values at ss (1.81) and ff (1.83), for the V_R of the moment;
* then the loop runs free.
* This takes the place of a separate operating point and restart, which cost about
* 30 s of CPU a run because the free-running core has no DC solution and ngspice
* reaches it only by its transient fallback.
bpreset vth_preset 0 v = 1.82 * v(xcore.vr)
spreset vth_preset xcore.vth preset_on 0 preset_switch
vpreset preset_on 0 pwl(0 1 2u 1 2.01u 0)
* ron with C_I gives a 1 ns hold; roff leaks under 1 fA from V_TH once open
.model preset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
.ic v(xcore.va)=0 v(xcore.vb)=0
