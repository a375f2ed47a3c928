Redrawn input pair: dummies and the first DRC
=============================================

The input pair was first redrawn with its dummy gates on vss and both of each dummy's diffusions on the common source. LVS then failed with 73 NMOS in the layout against 72 in the schematic and an unmatched common node carrying five source and drain terminals. The two dummies are parallel, so they were merged into one device, and a device whose gate is on another net than its diffusions is not a shorted dummy that the match drops. Each dummy's gate is now strapped in Metal1 to its outer common row, so gate, source and drain are one net and the dummy is held off at zero VGS. A dummy with its outer row floating was tried as well and is not dropped either.

The kit's DRC found three faults in the first layout that LVS matched. The poly contact of each pair of fingers sat between the two gates and left notches of 0.04 um to them (Gat.b), so the bar that joins the two fingers is now as tall as the contact pad. The reset's drain pads, no longer joined to the pair by Metal1, were under the 0.09 um2 of M1.d and were lengthened by 0.4 um. The tail, first placed beside the upper B fingers, had to sit so far right that its drain metal came 0.175 um from the vss line (M1.b), so it was moved down beside the lower A fingers, where only the pair's gate ends limit it.
