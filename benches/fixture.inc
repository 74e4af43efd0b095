* supply, reference, bias and load around XDUT

VDD VDD 0 {vdd}
VREF REFS REFSHIFT {ref}
RREF REFS REF 1
IBIAS 0 IBIAS 10u
RBIAS IBIAS 0 10meg

* gain pins, each through 1 kOhm from VSS or VDD
* A deck for another gain sets g1 and g0 after including this file, because
* ngspice takes the last definition of a parameter everywhere in the deck.
.param g1=0 g0=0
.param gain={g1 == 1 ? (g0 == 1 ? 200 : 100) : (g0 == 1 ? 20 : 50)}
VG1 G1S 0 {g1 * vdd}
RG1 G1S G1 1k noisy=0
VG0 G0S 0 {g0 * vdd}
RG0 G0S G0 1k noisy=0

* differential input from the deck's own VD, VCM at the middle
* The source resistors are noiseless, so .noise counts the amplifier alone.
VCM CM CMSHIFT {cm}
EP INPS CM D 0 0.5
EN INNS CM D 0 -0.5
RP INPS INP 1k noisy=0
RN INNS INN 1k noisy=0

* output level that the operating-point guess of nodeset.inc aims at
* A deck that holds OUT away from REF sets vout after including this file,
* and rail to -1 or 1 where OUT rests at its floor or its top.
.param vout={ref} rail=0

RL OUT 0 100k
CL OUT 0 20p

* shifts of REF and of the common mode, zero unless a deck sets path=1
* Such a deck drives CMSHIFT and REFSHIFT from one swept source, so that a
* single DC sweep visits several REF and input levels. Each point then starts
* from the last, and the deck loads the netlist once.
.param path=0
.if (path == 0)
VREFSHIFT REFSHIFT 0 0
VCMSHIFT CMSHIFT 0 0
.endif
