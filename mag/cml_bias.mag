magic
tech ihp-sg13g2
timestamp 1797779782
<< checkpaint >>
rect -1000 -1000 1720 2134
<< nmos >>
rect 535 490 585 690
rect 623 490 673 690
rect 66 100 286 420
rect 324 100 544 420
<< ndiff >>
rect 501 683 535 690
rect 501 497 508 683
rect 524 497 535 683
rect 501 490 535 497
rect 585 683 623 690
rect 585 497 596 683
rect 612 497 623 683
rect 585 490 623 497
rect 673 683 707 690
rect 673 497 684 683
rect 700 497 707 683
rect 673 490 707 497
rect 32 413 66 420
rect 32 107 39 413
rect 55 107 66 413
rect 32 100 66 107
rect 286 413 324 420
rect 286 107 297 413
rect 313 107 324 413
rect 286 100 324 107
rect 544 413 578 420
rect 544 107 555 413
rect 571 107 578 413
rect 544 100 578 107
<< ndiffc >>
rect 508 497 524 683
rect 596 497 612 683
rect 684 497 700 683
rect 39 107 55 413
rect 297 107 313 413
rect 555 107 571 413
<< ptapdiff >>
rect 0 18 9 48
rect 711 18 720 48
<< ptapdiffcont >>
rect 9 18 711 48
<< poly >>
rect 37 987 80 994
rect 37 951 44 987
rect 60 951 80 987
rect 37 944 80 951
rect 520 987 563 994
rect 520 951 540 987
rect 556 951 563 987
rect 520 944 563 951
rect 37 897 80 904
rect 37 861 44 897
rect 60 861 80 897
rect 37 854 80 861
rect 520 897 563 904
rect 520 861 540 897
rect 556 861 563 897
rect 520 854 563 861
rect 37 807 80 814
rect 37 771 44 807
rect 60 771 80 807
rect 37 764 80 771
rect 520 807 563 814
rect 520 771 540 807
rect 556 771 563 807
rect 520 764 563 771
rect 633 724 663 731
rect 535 708 640 724
rect 656 708 673 724
rect 535 690 585 708
rect 623 690 673 708
rect 37 635 80 642
rect 37 599 44 635
rect 60 599 80 635
rect 37 592 80 599
rect 379 635 422 642
rect 379 599 399 635
rect 415 599 422 635
rect 379 592 422 599
rect 37 545 80 552
rect 37 509 44 545
rect 60 509 80 545
rect 37 502 80 509
rect 379 545 422 552
rect 379 509 399 545
rect 415 509 422 545
rect 379 502 422 509
rect 535 472 585 490
rect 623 472 673 490
rect 201 454 231 461
rect 66 438 208 454
rect 224 438 544 454
rect 66 420 286 438
rect 324 420 544 438
rect 66 82 286 100
rect 324 82 544 100
<< polycont >>
rect 44 951 60 987
rect 540 951 556 987
rect 44 861 60 897
rect 540 861 556 897
rect 44 771 60 807
rect 540 771 556 807
rect 640 708 656 724
rect 44 599 60 635
rect 399 599 415 635
rect 44 509 60 545
rect 399 509 415 545
rect 208 438 224 454
<< ppolyres >>
rect 80 944 520 994
rect 80 854 520 904
rect 80 764 520 814
rect 80 592 379 642
rect 80 502 379 552
<< metal1 >>
rect 0 1008 720 1134
rect 39 979 44 987
rect 60 979 65 987
rect 39 959 42 979
rect 62 959 65 979
rect 39 951 44 959
rect 60 951 65 959
rect 535 951 540 987
rect 556 951 561 987
rect 535 897 561 951
rect 39 861 44 897
rect 60 861 65 897
rect 535 861 540 897
rect 556 861 561 897
rect 39 807 65 861
rect 39 771 44 807
rect 60 771 65 807
rect 535 771 540 807
rect 556 799 661 807
rect 556 779 638 799
rect 658 779 661 799
rect 556 771 661 779
rect 635 729 661 734
rect 394 726 661 729
rect 394 706 638 726
rect 658 706 661 726
rect 394 703 661 706
rect 394 635 420 703
rect 635 698 661 703
rect 39 599 44 635
rect 60 599 65 635
rect 394 599 399 635
rect 415 599 420 635
rect 39 545 65 599
rect 39 509 44 545
rect 60 509 65 545
rect 394 537 399 545
rect 415 537 420 545
rect 394 517 397 537
rect 417 517 420 537
rect 394 509 399 517
rect 415 509 420 517
rect 503 497 508 683
rect 524 497 529 683
rect 591 537 596 683
rect 612 537 617 683
rect 591 517 594 537
rect 614 517 617 537
rect 591 497 596 517
rect 612 497 617 517
rect 679 497 684 683
rect 700 497 705 683
rect 503 476 529 497
rect 679 476 705 497
rect 203 456 229 464
rect 203 436 206 456
rect 226 436 229 456
rect 503 450 705 476
rect 203 428 229 436
rect 550 413 576 450
rect 34 126 39 413
rect 0 107 39 126
rect 55 126 60 413
rect 292 126 297 413
rect 55 107 297 126
rect 313 126 318 413
rect 550 126 555 413
rect 313 107 555 126
rect 571 126 576 413
rect 571 107 720 126
rect 0 48 720 107
rect 0 18 9 48
rect 711 18 720 48
rect 0 0 720 18
<< via1 >>
rect 42 959 44 979
rect 44 959 60 979
rect 60 959 62 979
rect 638 779 658 799
rect 638 724 658 726
rect 638 708 640 724
rect 640 708 656 724
rect 656 708 658 724
rect 638 706 658 708
rect 397 517 399 537
rect 399 517 415 537
rect 415 517 417 537
rect 594 517 596 537
rect 596 517 612 537
rect 612 517 614 537
rect 206 454 226 456
rect 206 438 208 454
rect 208 438 224 454
rect 224 438 226 454
rect 206 436 226 438
<< metal2 >>
rect 42 979 62 984
rect 42 577 62 959
rect 638 799 658 990
rect 638 726 658 779
rect 638 701 658 706
rect 42 552 62 557
rect 206 577 226 582
rect 206 456 226 557
rect 397 537 614 542
rect 417 517 594 537
rect 397 512 614 517
rect 206 431 226 436
<< via2 >>
rect 42 557 62 577
rect 206 557 226 577
<< metal3 >>
rect 0 577 720 588
rect 0 557 42 577
rect 62 557 206 577
rect 226 557 720 577
rect 0 546 720 557
<< labels >>
flabel metal2 638 701 658 990 0 FreeSans 80 0 0 0 IREF
port 1 nsew signal input
flabel metal1 0 1008 720 1134 0 FreeSans 80 0 0 0 VDD
port 2 nsew power bidirectional
flabel metal1 0 0 720 126 0 FreeSans 80 0 0 0 VSS
port 3 nsew ground bidirectional
flabel metal3 0 546 720 588 0 FreeSans 80 0 0 0 VBIAS
port 4 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 720 1134
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
