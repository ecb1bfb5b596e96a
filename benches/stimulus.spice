* ============================================================================
* stimulus.spice                    bench sources and loads for the tile
* ============================================================================

* ----------------------------------------------------------------------------
* DAC word from static logic levels
* ----------------------------------------------------------------------------
.subckt word_source d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vss params: word=563 high=1.8
V0 n0 vss {high*(floor(word/1)   - 2*floor(word/2))}
V1 n1 vss {high*(floor(word/2)   - 2*floor(word/4))}
V2 n2 vss {high*(floor(word/4)   - 2*floor(word/8))}
V3 n3 vss {high*(floor(word/8)   - 2*floor(word/16))}
V4 n4 vss {high*(floor(word/16)  - 2*floor(word/32))}
V5 n5 vss {high*(floor(word/32)  - 2*floor(word/64))}
V6 n6 vss {high*(floor(word/64)  - 2*floor(word/128))}
V7 n7 vss {high*(floor(word/128) - 2*floor(word/256))}
V8 n8 vss {high*(floor(word/256) - 2*floor(word/512))}
V9 n9 vss {high*(floor(word/512) - 2*floor(word/1024))}
R0 n0 d0 1k
R1 n1 d1 1k
R2 n2 d2 1k
R3 n3 d3 1k
R4 n4 d4 1k
R5 n5 d5 1k
R6 n6 d6 1k
R7 n7 d7 1k
R8 n8 d8 1k
R9 n9 d9 1k
.ends word_source

* ----------------------------------------------------------------------------
* DAC word stepping through four words, 1 ns edges
* ----------------------------------------------------------------------------
.subckt bit_steps d vss params: weight=1 w0=0 w1=0 w2=0 w3=0 t1=20u t2=45u t3=70u
+ high=1.8 edge=1n
.param b0={high*(floor(w0/weight) - 2*floor(w0/(2*weight)))}
.param b1={high*(floor(w1/weight) - 2*floor(w1/(2*weight)))}
.param b2={high*(floor(w2/weight) - 2*floor(w2/(2*weight)))}
.param b3={high*(floor(w3/weight) - 2*floor(w3/(2*weight)))}
V1 n vss PWL(0 {b0} {t1} {b0} {t1+edge} {b1} {t2} {b1} {t2+edge} {b2} {t3} {b2} {t3+edge} {b3})
R1 n d 1k
.ends bit_steps

.subckt word_steps d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vss params: w0=511 w1=512 w2=768 w3=640
+ t1=20u t2=45u t3=70u high=1.8
x0 d0 vss bit_steps weight=1   w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
x1 d1 vss bit_steps weight=2   w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
x2 d2 vss bit_steps weight=4   w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
x3 d3 vss bit_steps weight=8   w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
x4 d4 vss bit_steps weight=16  w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
x5 d5 vss bit_steps weight=32  w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
x6 d6 vss bit_steps weight=64  w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
x7 d7 vss bit_steps weight=128 w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
x8 d8 vss bit_steps weight=256 w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
x9 d9 vss bit_steps weight=512 w0={w0} w1={w1} w2={w2} w3={w3} t1={t1} t2={t2} t3={t3} high={high}
.ends word_steps

* ----------------------------------------------------------------------------
* Next tile's input as the output load
* ----------------------------------------------------------------------------
* The copies end in diodes sized like the core regulators, so the load
* mirror sees the drain voltage of a real core input.
.subckt next_stage vdd vss in
xload vdd in o1 o2 input_mirror
XN1 o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 o2 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends next_stage

* ----------------------------------------------------------------------------
* Reference bias and DAC for the I_TUNE reading
* ----------------------------------------------------------------------------
* A second bias and DAC at the same word, loaded at a core input voltage,
* give I_TUNE without cutting the tile.
.subckt tune_reference vdd vss d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itune
Iref vdd ibias 1u
xbias vdd vss ibias ib ir ith iref bias
xdac vdd vss iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itune itr itx tuning_dac
XNB1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 ir ir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB3 ith ith vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNT1 itr itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT2 itx itx vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tune_reference
