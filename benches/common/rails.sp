* Plumwell bias rail levels
* VFBB sits 70 mV below its first level, because the word line's edge kicks the addressed access well
* about 110 mV above VFBB on the drawn row and the well must stay under 0.45 V. VRBB is the level that
* the sweep of the standby and access benches chose (design notes, standby leakage ratio).
.param vfbb=0.33 vrbb=-0.3
