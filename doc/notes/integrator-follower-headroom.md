# Integrator follower headroom at ff_hot

At ff_hot the integrator's follower loop held the vtri device (xm4) with only 30 to 60 mV of drain-source voltage. The level shift between d4 and the gate of the sink (xmfb) was a 2/1 device (xmls) in weak inversion, and its small VGS left d4 too close to s. The vtri side of the pair left saturation, the loop lowered s to keep its forced current in xm4, and I5 in the vconst side grew with the larger gate-source voltage. The carrier ran at 217 kHz (zero bench, ff_hot, schematic).

xmls is now a long 0.5/8 device in strong inversion, which gives xm4 about 0.3 V more drain-source voltage. The carrier at ff_hot fell to 157 kHz in the same bench. The rest of the error was the drain-voltage sensitivity described in the note "Weak-inversion pairs: drain-voltage sensitivity". Since that fix, d4 sits on the PMOS diode xmp4 and xmls shifts the loop node cmp down to the gate of xmfb. In the current design xmp4 is gone, and xm4's drain reaches cmp through the cascode xmc4, whose gate vcas stands on s (see the note "Carrier spread under mismatch").
