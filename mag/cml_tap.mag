magic
tech ihp-sg13g2
timestamp 1797728492
<< checkpaint >>
rect -1000 -1000 1144 2134
<< nwell >>
rect 0 756 144 1103
<< nsubdiff >>
rect 24 1068 120 1075
rect 24 1038 31 1068
rect 113 1038 120 1068
rect 24 1031 120 1038
<< ptapdiff >>
rect 24 18 33 48
rect 111 18 120 48
<< nsubdiffcont >>
rect 31 1038 113 1068
<< ptapdiffcont >>
rect 33 18 111 48
<< metal1 >>
rect 0 1068 144 1134
rect 0 1038 31 1068
rect 113 1038 144 1068
rect 0 1008 144 1038
rect 0 48 144 126
rect 0 18 33 48
rect 111 18 144 48
rect 0 0 144 18
<< metal3 >>
rect 0 546 144 588
<< labels >>
flabel metal1 0 1008 144 1134 0 FreeSans 80 0 0 0 VDD
port 1 nsew power bidirectional
flabel metal1 0 0 144 126 0 FreeSans 80 0 0 0 VSS
port 2 nsew ground bidirectional
flabel metal3 0 546 144 588 0 FreeSans 80 0 0 0 VBIAS
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 144 1134
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
