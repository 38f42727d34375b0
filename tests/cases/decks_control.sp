rc deck for the transient parser, .tran 1p 1n in its title
* .tran 1p 1n in a comment
vin in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 8n 0 100p ; tran 1p 1n
.control
tran 10p 8n
* a comment between a line and its continuation
+ 0 1n
tran 1p 2n 0 50p
.endc
.end
