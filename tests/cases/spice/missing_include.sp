* include of a file that is not there
.option acct
.include not_there.inc
V1 in 0 1.2
R1 in 0 1k
.tran 10p 1n
.end
