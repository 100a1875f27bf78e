* Held trim codes
.param trim16=8 trim5=8 trim2=16 trim1=8 trimp=8
