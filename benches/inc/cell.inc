* fathomreadout bench cell: a Randles model of the electrochemical cell (architecture.md).
*   CE -Rce 1k- SOL -Rs 1k- IF -(Rct 1M || Cdl 200p)- WEC ;  RE from SOL through 10k
* The faradaic current Iw is a bench current source from WEC to IF in the deck (Iw flows out
* of the macro's WE pin into the cell when positive). Parameter rnoisy = 0 makes the cell's
* resistors noiseless (noise1n excludes the cell's resistor noise).
.subckt randles CE RE WEC IF rnoisy=1
Rce CE SOL 1k noisy={rnoisy}
Rs SOL IF 1k noisy={rnoisy}
Rct IF WEC 1Meg noisy={rnoisy}
Cdl IF WEC 200p
Rre SOL RE 10k noisy={rnoisy}
.ends randles
