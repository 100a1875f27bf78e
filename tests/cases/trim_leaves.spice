* Two leaf cells of a flattening case
.lib /nonexistent/models.lib tt
.subckt one A B
+ VSS
R1 A B 1k
.ends
.subckt two B VSS
R2 B VSS 2k
.ends
