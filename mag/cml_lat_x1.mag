magic
tech ihp-sg13g2
timestamp 1797726097
<< checkpaint >>
rect -1000 -1000 1960 2134
<< nmos >>
rect 58 490 71 690
rect 109 490 122 690
rect 160 490 173 690
rect 211 490 224 690
rect 262 490 275 690
rect 313 490 326 690
rect 364 490 377 690
rect 415 490 428 690
rect 711 490 724 590
rect 762 490 775 590
rect 813 490 826 590
rect 864 490 877 590
rect 391 140 404 240
rect 442 140 455 240
rect 493 140 506 240
rect 544 140 557 240
rect 595 140 608 240
rect 646 140 659 240
rect 697 140 710 240
rect 748 140 761 240
<< ndiff >>
rect 24 683 58 690
rect 24 497 31 683
rect 47 497 58 683
rect 24 490 58 497
rect 71 683 109 690
rect 71 497 82 683
rect 98 497 109 683
rect 71 490 109 497
rect 122 683 160 690
rect 122 497 133 683
rect 149 497 160 683
rect 122 490 160 497
rect 173 683 211 690
rect 173 497 184 683
rect 200 497 211 683
rect 173 490 211 497
rect 224 683 262 690
rect 224 497 235 683
rect 251 497 262 683
rect 224 490 262 497
rect 275 683 313 690
rect 275 497 286 683
rect 302 497 313 683
rect 275 490 313 497
rect 326 683 364 690
rect 326 497 337 683
rect 353 497 364 683
rect 326 490 364 497
rect 377 683 415 690
rect 377 497 388 683
rect 404 497 415 683
rect 377 490 415 497
rect 428 683 462 690
rect 428 497 439 683
rect 455 497 462 683
rect 428 490 462 497
rect 677 583 711 590
rect 677 497 684 583
rect 700 497 711 583
rect 677 490 711 497
rect 724 583 762 590
rect 724 497 735 583
rect 751 497 762 583
rect 724 490 762 497
rect 775 583 813 590
rect 775 497 786 583
rect 802 497 813 583
rect 775 490 813 497
rect 826 583 864 590
rect 826 497 837 583
rect 853 497 864 583
rect 826 490 864 497
rect 877 583 911 590
rect 877 497 888 583
rect 904 497 911 583
rect 877 490 911 497
rect 357 233 391 240
rect 357 147 364 233
rect 380 147 391 233
rect 357 140 391 147
rect 404 233 442 240
rect 404 147 415 233
rect 431 147 442 233
rect 404 140 442 147
rect 455 233 493 240
rect 455 147 466 233
rect 482 147 493 233
rect 455 140 493 147
rect 506 233 544 240
rect 506 147 517 233
rect 533 147 544 233
rect 506 140 544 147
rect 557 233 595 240
rect 557 147 568 233
rect 584 147 595 233
rect 557 140 595 147
rect 608 233 646 240
rect 608 147 619 233
rect 635 147 646 233
rect 608 140 646 147
rect 659 233 697 240
rect 659 147 670 233
rect 686 147 697 233
rect 659 140 697 147
rect 710 233 748 240
rect 710 147 721 233
rect 737 147 748 233
rect 710 140 748 147
rect 761 233 795 240
rect 761 147 772 233
rect 788 147 795 233
rect 761 140 795 147
<< ndiffc >>
rect 31 497 47 683
rect 82 497 98 683
rect 133 497 149 683
rect 184 497 200 683
rect 235 497 251 683
rect 286 497 302 683
rect 337 497 353 683
rect 388 497 404 683
rect 439 497 455 683
rect 684 497 700 583
rect 735 497 751 583
rect 786 497 802 583
rect 837 497 853 583
rect 888 497 904 583
rect 364 147 380 233
rect 415 147 431 233
rect 466 147 482 233
rect 517 147 533 233
rect 568 147 584 233
rect 619 147 635 233
rect 670 147 686 233
rect 721 147 737 233
rect 772 147 788 233
<< ptapdiff >>
rect 0 18 9 48
rect 951 18 960 48
<< ptapdiffcont >>
rect 9 18 951 48
<< poly >>
rect 633 984 676 991
rect 633 948 640 984
rect 656 948 676 984
rect 633 941 676 948
rect 876 984 919 991
rect 876 948 896 984
rect 912 948 919 984
rect 876 941 919 948
rect 633 874 676 881
rect 633 838 640 874
rect 656 838 676 874
rect 633 831 676 838
rect 876 874 919 881
rect 876 838 896 874
rect 912 838 919 874
rect 876 831 919 838
rect 58 690 71 708
rect 109 690 122 708
rect 160 690 173 708
rect 211 690 224 708
rect 262 690 275 708
rect 313 690 326 708
rect 364 690 377 708
rect 415 690 428 708
rect 711 590 724 608
rect 762 590 775 608
rect 813 590 826 608
rect 864 590 877 608
rect 58 427 71 490
rect 109 427 122 490
rect 160 427 173 490
rect 211 427 224 490
rect 262 472 275 490
rect 313 472 326 490
rect 364 472 377 490
rect 415 472 428 490
rect 537 472 567 479
rect 262 456 544 472
rect 560 456 567 472
rect 537 449 567 456
rect 585 472 615 479
rect 711 472 724 490
rect 762 472 775 490
rect 585 456 592 472
rect 608 456 775 472
rect 585 449 615 456
rect 489 427 519 434
rect 58 411 496 427
rect 512 411 519 427
rect 489 404 519 411
rect 633 427 663 434
rect 813 427 826 490
rect 864 427 877 490
rect 633 411 640 427
rect 656 411 877 427
rect 633 404 663 411
rect 873 319 903 326
rect 391 303 880 319
rect 896 303 903 319
rect 391 240 404 303
rect 442 240 455 303
rect 493 240 506 303
rect 544 240 557 303
rect 873 296 903 303
rect 825 274 855 281
rect 595 258 832 274
rect 848 258 855 274
rect 595 240 608 258
rect 646 240 659 258
rect 697 240 710 258
rect 748 240 761 258
rect 825 251 855 258
rect 391 122 404 140
rect 442 122 455 140
rect 493 122 506 140
rect 544 122 557 140
rect 595 122 608 140
rect 646 122 659 140
rect 697 122 710 140
rect 748 122 761 140
<< polycont >>
rect 640 948 656 984
rect 896 948 912 984
rect 640 838 656 874
rect 896 838 912 874
rect 544 456 560 472
rect 592 456 608 472
rect 496 411 512 427
rect 640 411 656 427
rect 880 303 896 319
rect 832 258 848 274
<< ppolyres >>
rect 676 941 876 991
rect 676 831 876 881
<< metal1 >>
rect 0 1008 960 1134
rect 891 984 917 1008
rect 635 976 640 984
rect 656 976 661 984
rect 635 956 638 976
rect 658 956 661 976
rect 635 948 640 956
rect 656 948 661 956
rect 891 948 896 984
rect 912 948 917 984
rect 891 874 917 948
rect 635 838 640 874
rect 656 838 661 874
rect 891 838 896 874
rect 912 838 917 874
rect 587 791 613 796
rect 635 791 661 838
rect 77 788 858 791
rect 77 768 590 788
rect 610 768 858 788
rect 77 765 858 768
rect 77 683 103 765
rect 179 683 205 765
rect 587 760 613 765
rect 635 738 661 743
rect 281 735 756 738
rect 281 715 638 735
rect 658 715 756 735
rect 281 712 756 715
rect 281 683 307 712
rect 383 683 409 712
rect 635 707 661 712
rect 26 497 31 683
rect 47 497 52 683
rect 77 497 82 683
rect 98 497 103 683
rect 128 497 133 683
rect 149 497 154 683
rect 179 497 184 683
rect 200 497 205 683
rect 230 497 235 683
rect 251 497 256 683
rect 281 497 286 683
rect 302 497 307 683
rect 332 497 337 683
rect 353 497 358 683
rect 383 497 388 683
rect 404 497 409 683
rect 434 497 439 683
rect 455 497 460 683
rect 730 583 756 712
rect 832 583 858 765
rect 26 380 52 497
rect 128 380 154 497
rect 230 380 256 497
rect 332 380 358 497
rect 434 380 460 497
rect 679 497 684 583
rect 700 497 705 583
rect 730 497 735 583
rect 751 497 756 583
rect 781 497 786 583
rect 802 497 807 583
rect 832 497 837 583
rect 853 497 858 583
rect 883 497 888 583
rect 904 497 909 583
rect 539 474 565 482
rect 539 454 542 474
rect 562 454 565 474
rect 539 446 565 454
rect 587 474 613 482
rect 587 454 590 474
rect 610 454 613 474
rect 587 446 613 454
rect 491 429 517 437
rect 491 409 494 429
rect 514 409 517 429
rect 491 401 517 409
rect 635 429 661 437
rect 635 409 638 429
rect 658 409 661 429
rect 635 401 661 409
rect 679 380 705 497
rect 781 380 807 497
rect 883 380 909 497
rect 26 350 538 380
rect 410 233 436 350
rect 512 233 538 350
rect 614 350 909 380
rect 614 233 640 350
rect 716 233 742 350
rect 875 321 901 329
rect 875 301 878 321
rect 898 301 901 321
rect 875 293 901 301
rect 827 276 853 284
rect 827 256 830 276
rect 850 256 853 276
rect 827 248 853 256
rect 359 147 364 233
rect 380 147 385 233
rect 410 147 415 233
rect 431 147 436 233
rect 461 147 466 233
rect 482 147 487 233
rect 512 147 517 233
rect 533 147 538 233
rect 563 147 568 233
rect 584 147 589 233
rect 614 147 619 233
rect 635 147 640 233
rect 665 147 670 233
rect 686 147 691 233
rect 716 147 721 233
rect 737 147 742 233
rect 767 147 772 233
rect 788 147 793 233
rect 359 126 385 147
rect 461 126 487 147
rect 563 126 589 147
rect 665 126 691 147
rect 767 126 793 147
rect 0 48 960 126
rect 0 18 9 48
rect 951 18 960 48
rect 0 0 960 18
<< via1 >>
rect 638 956 640 976
rect 640 956 656 976
rect 656 956 658 976
rect 590 768 610 788
rect 638 715 658 735
rect 542 472 562 474
rect 542 456 544 472
rect 544 456 560 472
rect 560 456 562 472
rect 542 454 562 456
rect 590 472 610 474
rect 590 456 592 472
rect 592 456 608 472
rect 608 456 610 472
rect 590 454 610 456
rect 494 427 514 429
rect 494 411 496 427
rect 496 411 512 427
rect 512 411 514 427
rect 494 409 514 411
rect 638 427 658 429
rect 638 411 640 427
rect 640 411 656 427
rect 656 411 658 427
rect 638 409 658 411
rect 878 319 898 321
rect 878 303 880 319
rect 880 303 896 319
rect 896 303 898 319
rect 878 301 898 303
rect 830 274 850 276
rect 830 258 832 274
rect 832 258 848 274
rect 848 258 850 274
rect 830 256 850 258
<< metal2 >>
rect 494 429 514 990
rect 542 474 562 990
rect 542 449 562 454
rect 590 788 610 990
rect 590 474 610 768
rect 590 449 610 454
rect 638 976 658 990
rect 638 735 658 956
rect 494 404 514 409
rect 638 429 658 715
rect 638 404 658 409
rect 830 276 850 990
rect 878 321 898 990
rect 878 296 898 301
rect 830 251 850 256
<< metal3 >>
rect 0 546 960 588
<< labels >>
flabel metal2 494 404 514 990 0 FreeSans 80 0 0 0 DP
port 1 nsew signal input
flabel metal2 542 449 562 990 0 FreeSans 80 0 0 0 DN
port 2 nsew signal input
flabel metal2 878 296 898 990 0 FreeSans 80 0 0 0 CKP
port 3 nsew signal input
flabel metal2 830 251 850 990 0 FreeSans 80 0 0 0 CKN
port 4 nsew signal input
flabel metal2 638 404 658 990 0 FreeSans 80 0 0 0 QP
port 5 nsew signal output
flabel metal2 590 449 610 990 0 FreeSans 80 0 0 0 QN
port 6 nsew signal output
flabel metal1 0 1008 960 1134 0 FreeSans 80 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 0 960 126 0 FreeSans 80 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal3 0 546 960 588 0 FreeSans 80 0 0 0 VBIAS
port 9 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 960 1134
string LEFclass CORE
string LEFsite CmlSite
string LEFsymmetry X Y
<< end >>
