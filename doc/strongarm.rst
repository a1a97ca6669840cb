StrongARM comparator
====================

The StrongARM comparator makes the receiver's integrate-and-dump decision. It has a DiffPair of nfet_01v8 in common centroid, a clocked NMOS tail, a cross-coupled latch, four PMOS precharge switches and two output inverters, inside ptap and ntap rings. Its binding row is a correct decision for +/-10 mV at a 0.9 V common mode and a 100 MHz clock at every corner, and its stretch row is the offset sigma over 40 mismatch samples. It is not built yet.

Offset search
-------------

The offset of one mismatch sample is found by bisection on the differential input. Every step of the search must test the same comparator. In ngspice, ``alterparam`` takes effect only after ``reset``, which parses the deck again and can draw the kit's mismatch terms anew, so a search that changes the input that way may test a new comparator at every step. Such a search is pulled back towards zero and reports too small a sigma. Working through the step probabilities gives about 4.7 mV for a true 7 mV over a +/-20 mV search, which would pass the 5 mV row. This has not been simulated. The search therefore changes the input source's value with ``alter``, without ``reset``, so that one draw serves the whole search, and a test repeats the search on one sample and must get the same offset. signoff states that a run keeps its mismatch across ``alterparam`` and ``reset``, and the repeat test is what shows that our search relies on nothing else.
