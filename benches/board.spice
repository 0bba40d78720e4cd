* Board parts for the testbenches

* off-chip output capacitor with its ESR
.subckt board_cap vout vss cout=0.8u esr=10m
cout vout mid {cout}
resr mid vss {esr}
.ends board_cap

* trim pins, driven through 1 kOhm from the supply that the fuse bank would use
.subckt board_trim vdrv vss trim0 trim1 trim2 trim3 trim_valid code=0 valid=0
.param unsigned={code < 0 ? code + 16 : code}
e0 d0 vss vdrv vss {floor(unsigned/1) - 2*floor(unsigned/2)}
e1 d1 vss vdrv vss {floor(unsigned/2) - 2*floor(unsigned/4)}
e2 d2 vss vdrv vss {floor(unsigned/4) - 2*floor(unsigned/8)}
e3 d3 vss vdrv vss {floor(unsigned/8) - 2*floor(unsigned/16)}
ev dv vss vdrv vss {valid}
r0 d0 trim0 1k
r1 d1 trim1 1k
r2 d2 trim2 1k
r3 d3 trim3 1k
rv dv trim_valid 1k
.ends board_trim
