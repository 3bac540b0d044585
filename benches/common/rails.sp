* Plumwell bias rail levels
* VFBB sits 20 mV below its first level so that the word line's kick keeps the access well under 0.45 V,
* and VRBB is the level chosen from the sweep of the standby and access benches (design notes).
.param vfbb=0.38 vrbb=-0.23
