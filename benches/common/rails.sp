* Plumwell bias rail levels
* The word line's edge kicks the addressed access well up to about 120 mV above VFBB on the drawn row
* (ff, 105 C), and the well must stay at least 30 mV under 0.45 V, so VFBB sits 120 mV below its first
* level. VRBB is the level that the sweep of the standby and access benches chose (design notes, standby
* leakage ratio).
.param vfbb=0.28 vrbb=-0.3
