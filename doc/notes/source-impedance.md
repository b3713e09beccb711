# Source impedance on iin

The input amplifier holds its summing node iin at 0.384 V at ss_cold, 0.341 V at tt and 0.295 V at ff_hot (zero bench, ideal source). A signal source whose output impedance returns to vss therefore draws V(iin)/R from the signal, and the zero-input duty falls by the gain (about 24 %/uA) times that current. The bench's own 100 MOhm already moves the duty by -0.09, -0.08 and -0.07 pp at ss_cold, tt and ff_hot.

The source sweep (`make source`, zero bench at 1 TOhm, 100, 30, 15, 10 and 3 MOhm at each corner, schematic blocks with the extracted core) gives a move that is exactly proportional to 1/R, 9.35 MOhm pp at ss_cold, 8.0 at tt and 6.8 at ff_hot. The move stays below 0.5 pp down to 18.7 MOhm, which ss_cold sets. At 15 MOhm it is -0.62 pp at ss_cold, and at 3 MOhm -3.1 pp, which takes ss_cold's duty outside 48 to 52% together with the offsets of the other blocks.

Cause: the amplifier senses the summing node on the gate of an NMOS (xsense) whose source is on vss, so iin sits at that device's gate-source voltage. The level is chosen to keep the feedback device and its copy saturated. Fix, not made in this revision: return the source to a node held at the summing node's voltage, or drive iin from a cascoded current source, whose impedance is far above 20 MOhm. The datasheet gives 20 MOhm as the least source impedance.
