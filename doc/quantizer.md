# Quantizer (not built yet)

The quantizer turns the phase advance of a ring over one sample period into a number. Each phase is sampled by a TSPC flip-flop at f_s = 100 MHz, and the ring runs near 1 GHz, so it makes about 11 periods a sample at tt and about 16 at ff. This page holds the rules that the block must keep when it is built. Its row stands in signoff/pending until then.

## Phase decoding

The three sampled phases of ring3 are decoded into a ring state from 0 to 5, with PH0 rising at state 0. A counter of whole PH0 periods is captured at the same instant, and the quantizer forms the word 6 x count + state at each sample. Its output is the difference of successive words, modulo the word range.

A whole-period count plus the XOR of present and previous samples does not give the phase advance, for two reasons. An XOR sets one bit for an advance of one state and also for an advance of five, so it cannot tell +1 from -1 modulo 6. The edge count also holds part of the fraction already. At 720 MHz a sample from phase 0.9 to phase 8.1 sees 8 rising edges and one XOR bit, a sum of 8.17 periods against a true advance of 7.2. At 680 MHz, from 0.1 to 6.9, it sees 6 edges and one bit, 6.17 against 6.8.

## Counter capture

The counter is synchronous to PH0. A ripple counter cannot be used, because the sampling clock is asynchronous to the ring and a carry that ripples through five stages (01111 to 10000) takes over half of a 0.93 ns period, so a sample can read 00000 instead of 10000, an error of 16 periods. Even a settled counter and the PH0 sampler can disagree about an edge close to the sampling instant, an error of one period. The counter is therefore captured at two instants half a PH0 period apart, and the sampled ring state selects the copy that had settled and its matching count.

The bench of the block must sample asynchronously at the rings' real frequencies, with sampling instants close to PH0 edges, since a static or slow-clock test of the counter passes with either fault.
