.subckt load IOUTP IOUTN VSSA
Xpositive IOUTP VSSA VSSA rppd w=4u l=5.9u b=0 $ 260 ohm/sq x 5.9u/4.006u + 2 x 8.75 ohm heads = 400 ohm
Xnegative IOUTN VSSA VSSA rppd w=4u l=5.9u b=0 $ w=4u: 10 nm width sigma is 0.25%, 510 uA is 0.13 mA/um
.ends load
