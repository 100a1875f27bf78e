* Held trim codes
.param trim16=8 trim5=8 trim2=8 trim1=8
