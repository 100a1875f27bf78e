* Held trim codes
* Chosen by hand at tt, 27 C until the trim search exists; every bench holds them.
.param trim16=8 trim5=8 trim2=8 trim1=8
