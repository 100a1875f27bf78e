* Held trim codes
.param trim16=8 trim5=eight trim2=8 trim1=8 trimp=8
