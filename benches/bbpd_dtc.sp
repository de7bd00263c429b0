* bench: bbpd DTC sweep -- delay from the ref_clk rising edge to the main sampler clock
* against dtc_c (fine 0) and dtc_f (coarse 0, 15, 31); the codes step once a reference
* cycle (1 ns before each rising edge). Written by benches/dtc.py --write-deck; run by
* benches/dtc.py --corner CORNER, which reads the wrdata file and prints the figures.
* cycles: 2 warm-up at code 0, 32 coarse (fine 0), 1 settling + 64 fine at each coarse of 0, 15, 31,
* then 3 at coarse 16 fine 32 with mode_hi high and 3 with it low (window branches on the div_clk side).
.include header.spice
.include cells.spice
Vdd vdd 0 {vdd}
* ref_clk: 0 to vdd, 50 ps edges, 50 % duty, through 50 ohm and 100 um of wire (20 fF at
* 0.2 fF/um)
Vref refsrc 0 pulse(0 {vdd} 1.000n 50p 50p 1.950n 4n)
Rref refsrc ref_clk 50
Cref ref_clk 0 20f
* div_clk: a 250 MHz clock rising 1.5 ns after each reference edge (sampler activity, and
* the div-side window branches the figures w_* time); 30 ps edges behind 100 ohm and 100 um
Vdiv divsrc 0 pulse(0 {vdd} 2.500n 30p 30p 1.970n 4n)
Rdiv divsrc div_clk 100
Cdiv div_clk 0 20f
Vc4 dtc_c4 0 pwl(0.0000n 0 72.0000n 0 72.0500n {vdd} 136.0000n {vdd} 136.0500n 0 656.0000n 0 656.0500n {vdd})
Vc3 dtc_c3 0 pwl(0.0000n 0 40.0000n 0 40.0500n {vdd} 72.0000n {vdd} 72.0500n 0 104.0000n 0 104.0500n {vdd} 136.0000n {vdd}
+ 136.0500n 0 396.0000n 0 396.0500n {vdd} 916.0000n {vdd} 916.0500n 0)
Vc2 dtc_c2 0 pwl(0.0000n 0 24.0000n 0 24.0500n {vdd} 40.0000n {vdd} 40.0500n 0 56.0000n 0 56.0500n {vdd} 72.0000n {vdd}
+ 72.0500n 0 88.0000n 0 88.0500n {vdd} 104.0000n {vdd} 104.0500n 0 120.0000n 0 120.0500n {vdd} 136.0000n {vdd}
+ 136.0500n 0 396.0000n 0 396.0500n {vdd} 916.0000n {vdd} 916.0500n 0)
Vc1 dtc_c1 0 pwl(0.0000n 0 16.0000n 0 16.0500n {vdd} 24.0000n {vdd} 24.0500n 0 32.0000n 0 32.0500n {vdd} 40.0000n {vdd}
+ 40.0500n 0 48.0000n 0 48.0500n {vdd} 56.0000n {vdd} 56.0500n 0 64.0000n 0 64.0500n {vdd} 72.0000n {vdd}
+ 72.0500n 0 80.0000n 0 80.0500n {vdd} 88.0000n {vdd} 88.0500n 0 96.0000n 0 96.0500n {vdd} 104.0000n {vdd}
+ 104.0500n 0 112.0000n 0 112.0500n {vdd} 120.0000n {vdd} 120.0500n 0 128.0000n 0 128.0500n {vdd} 136.0000n {vdd}
+ 136.0500n 0 396.0000n 0 396.0500n {vdd} 916.0000n {vdd} 916.0500n 0)
Vc0 dtc_c0 0 pwl(0.0000n 0 12.0000n 0 12.0500n {vdd} 16.0000n {vdd} 16.0500n 0 20.0000n 0 20.0500n {vdd} 24.0000n {vdd}
+ 24.0500n 0 28.0000n 0 28.0500n {vdd} 32.0000n {vdd} 32.0500n 0 36.0000n 0 36.0500n {vdd} 40.0000n {vdd}
+ 40.0500n 0 44.0000n 0 44.0500n {vdd} 48.0000n {vdd} 48.0500n 0 52.0000n 0 52.0500n {vdd} 56.0000n {vdd}
+ 56.0500n 0 60.0000n 0 60.0500n {vdd} 64.0000n {vdd} 64.0500n 0 68.0000n 0 68.0500n {vdd} 72.0000n {vdd}
+ 72.0500n 0 76.0000n 0 76.0500n {vdd} 80.0000n {vdd} 80.0500n 0 84.0000n 0 84.0500n {vdd} 88.0000n {vdd}
+ 88.0500n 0 92.0000n 0 92.0500n {vdd} 96.0000n {vdd} 96.0500n 0 100.0000n 0 100.0500n {vdd} 104.0000n {vdd}
+ 104.0500n 0 108.0000n 0 108.0500n {vdd} 112.0000n {vdd} 112.0500n 0 116.0000n 0 116.0500n {vdd} 120.0000n {vdd}
+ 120.0500n 0 124.0000n 0 124.0500n {vdd} 128.0000n {vdd} 128.0500n 0 132.0000n 0 132.0500n {vdd} 136.0000n {vdd}
+ 136.0500n 0 396.0000n 0 396.0500n {vdd} 916.0000n {vdd} 916.0500n 0)
Vf5 dtc_f5 0 pwl(0.0000n 0 268.0000n 0 268.0500n {vdd} 396.0000n {vdd} 396.0500n 0 528.0000n 0 528.0500n {vdd} 656.0000n {vdd}
+ 656.0500n 0 788.0000n 0 788.0500n {vdd})
Vf4 dtc_f4 0 pwl(0.0000n 0 204.0000n 0 204.0500n {vdd} 268.0000n {vdd} 268.0500n 0 332.0000n 0 332.0500n {vdd} 396.0000n {vdd}
+ 396.0500n 0 464.0000n 0 464.0500n {vdd} 528.0000n {vdd} 528.0500n 0 592.0000n 0 592.0500n {vdd} 656.0000n {vdd}
+ 656.0500n 0 724.0000n 0 724.0500n {vdd} 788.0000n {vdd} 788.0500n 0 852.0000n 0 852.0500n {vdd} 916.0000n {vdd}
+ 916.0500n 0)
Vf3 dtc_f3 0 pwl(0.0000n 0 172.0000n 0 172.0500n {vdd} 204.0000n {vdd} 204.0500n 0 236.0000n 0 236.0500n {vdd} 268.0000n {vdd}
+ 268.0500n 0 300.0000n 0 300.0500n {vdd} 332.0000n {vdd} 332.0500n 0 364.0000n 0 364.0500n {vdd} 396.0000n {vdd}
+ 396.0500n 0 432.0000n 0 432.0500n {vdd} 464.0000n {vdd} 464.0500n 0 496.0000n 0 496.0500n {vdd} 528.0000n {vdd}
+ 528.0500n 0 560.0000n 0 560.0500n {vdd} 592.0000n {vdd} 592.0500n 0 624.0000n 0 624.0500n {vdd} 656.0000n {vdd}
+ 656.0500n 0 692.0000n 0 692.0500n {vdd} 724.0000n {vdd} 724.0500n 0 756.0000n 0 756.0500n {vdd} 788.0000n {vdd}
+ 788.0500n 0 820.0000n 0 820.0500n {vdd} 852.0000n {vdd} 852.0500n 0 884.0000n 0 884.0500n {vdd} 916.0000n {vdd}
+ 916.0500n 0)
Vf2 dtc_f2 0 pwl(0.0000n 0 156.0000n 0 156.0500n {vdd} 172.0000n {vdd} 172.0500n 0 188.0000n 0 188.0500n {vdd} 204.0000n {vdd}
+ 204.0500n 0 220.0000n 0 220.0500n {vdd} 236.0000n {vdd} 236.0500n 0 252.0000n 0 252.0500n {vdd} 268.0000n {vdd}
+ 268.0500n 0 284.0000n 0 284.0500n {vdd} 300.0000n {vdd} 300.0500n 0 316.0000n 0 316.0500n {vdd} 332.0000n {vdd}
+ 332.0500n 0 348.0000n 0 348.0500n {vdd} 364.0000n {vdd} 364.0500n 0 380.0000n 0 380.0500n {vdd} 396.0000n {vdd}
+ 396.0500n 0 416.0000n 0 416.0500n {vdd} 432.0000n {vdd} 432.0500n 0 448.0000n 0 448.0500n {vdd} 464.0000n {vdd}
+ 464.0500n 0 480.0000n 0 480.0500n {vdd} 496.0000n {vdd} 496.0500n 0 512.0000n 0 512.0500n {vdd} 528.0000n {vdd}
+ 528.0500n 0 544.0000n 0 544.0500n {vdd} 560.0000n {vdd} 560.0500n 0 576.0000n 0 576.0500n {vdd} 592.0000n {vdd}
+ 592.0500n 0 608.0000n 0 608.0500n {vdd} 624.0000n {vdd} 624.0500n 0 640.0000n 0 640.0500n {vdd} 656.0000n {vdd}
+ 656.0500n 0 676.0000n 0 676.0500n {vdd} 692.0000n {vdd} 692.0500n 0 708.0000n 0 708.0500n {vdd} 724.0000n {vdd}
+ 724.0500n 0 740.0000n 0 740.0500n {vdd} 756.0000n {vdd} 756.0500n 0 772.0000n 0 772.0500n {vdd} 788.0000n {vdd}
+ 788.0500n 0 804.0000n 0 804.0500n {vdd} 820.0000n {vdd} 820.0500n 0 836.0000n 0 836.0500n {vdd} 852.0000n {vdd}
+ 852.0500n 0 868.0000n 0 868.0500n {vdd} 884.0000n {vdd} 884.0500n 0 900.0000n 0 900.0500n {vdd} 916.0000n {vdd}
+ 916.0500n 0)
Vf1 dtc_f1 0 pwl(0.0000n 0 148.0000n 0 148.0500n {vdd} 156.0000n {vdd} 156.0500n 0 164.0000n 0 164.0500n {vdd} 172.0000n {vdd}
+ 172.0500n 0 180.0000n 0 180.0500n {vdd} 188.0000n {vdd} 188.0500n 0 196.0000n 0 196.0500n {vdd} 204.0000n {vdd}
+ 204.0500n 0 212.0000n 0 212.0500n {vdd} 220.0000n {vdd} 220.0500n 0 228.0000n 0 228.0500n {vdd} 236.0000n {vdd}
+ 236.0500n 0 244.0000n 0 244.0500n {vdd} 252.0000n {vdd} 252.0500n 0 260.0000n 0 260.0500n {vdd} 268.0000n {vdd}
+ 268.0500n 0 276.0000n 0 276.0500n {vdd} 284.0000n {vdd} 284.0500n 0 292.0000n 0 292.0500n {vdd} 300.0000n {vdd}
+ 300.0500n 0 308.0000n 0 308.0500n {vdd} 316.0000n {vdd} 316.0500n 0 324.0000n 0 324.0500n {vdd} 332.0000n {vdd}
+ 332.0500n 0 340.0000n 0 340.0500n {vdd} 348.0000n {vdd} 348.0500n 0 356.0000n 0 356.0500n {vdd} 364.0000n {vdd}
+ 364.0500n 0 372.0000n 0 372.0500n {vdd} 380.0000n {vdd} 380.0500n 0 388.0000n 0 388.0500n {vdd} 396.0000n {vdd}
+ 396.0500n 0 408.0000n 0 408.0500n {vdd} 416.0000n {vdd} 416.0500n 0 424.0000n 0 424.0500n {vdd} 432.0000n {vdd}
+ 432.0500n 0 440.0000n 0 440.0500n {vdd} 448.0000n {vdd} 448.0500n 0 456.0000n 0 456.0500n {vdd} 464.0000n {vdd}
+ 464.0500n 0 472.0000n 0 472.0500n {vdd} 480.0000n {vdd} 480.0500n 0 488.0000n 0 488.0500n {vdd} 496.0000n {vdd}
+ 496.0500n 0 504.0000n 0 504.0500n {vdd} 512.0000n {vdd} 512.0500n 0 520.0000n 0 520.0500n {vdd} 528.0000n {vdd}
+ 528.0500n 0 536.0000n 0 536.0500n {vdd} 544.0000n {vdd} 544.0500n 0 552.0000n 0 552.0500n {vdd} 560.0000n {vdd}
+ 560.0500n 0 568.0000n 0 568.0500n {vdd} 576.0000n {vdd} 576.0500n 0 584.0000n 0 584.0500n {vdd} 592.0000n {vdd}
+ 592.0500n 0 600.0000n 0 600.0500n {vdd} 608.0000n {vdd} 608.0500n 0 616.0000n 0 616.0500n {vdd} 624.0000n {vdd}
+ 624.0500n 0 632.0000n 0 632.0500n {vdd} 640.0000n {vdd} 640.0500n 0 648.0000n 0 648.0500n {vdd} 656.0000n {vdd}
+ 656.0500n 0 668.0000n 0 668.0500n {vdd} 676.0000n {vdd} 676.0500n 0 684.0000n 0 684.0500n {vdd} 692.0000n {vdd}
+ 692.0500n 0 700.0000n 0 700.0500n {vdd} 708.0000n {vdd} 708.0500n 0 716.0000n 0 716.0500n {vdd} 724.0000n {vdd}
+ 724.0500n 0 732.0000n 0 732.0500n {vdd} 740.0000n {vdd} 740.0500n 0 748.0000n 0 748.0500n {vdd} 756.0000n {vdd}
+ 756.0500n 0 764.0000n 0 764.0500n {vdd} 772.0000n {vdd} 772.0500n 0 780.0000n 0 780.0500n {vdd} 788.0000n {vdd}
+ 788.0500n 0 796.0000n 0 796.0500n {vdd} 804.0000n {vdd} 804.0500n 0 812.0000n 0 812.0500n {vdd} 820.0000n {vdd}
+ 820.0500n 0 828.0000n 0 828.0500n {vdd} 836.0000n {vdd} 836.0500n 0 844.0000n 0 844.0500n {vdd} 852.0000n {vdd}
+ 852.0500n 0 860.0000n 0 860.0500n {vdd} 868.0000n {vdd} 868.0500n 0 876.0000n 0 876.0500n {vdd} 884.0000n {vdd}
+ 884.0500n 0 892.0000n 0 892.0500n {vdd} 900.0000n {vdd} 900.0500n 0 908.0000n 0 908.0500n {vdd} 916.0000n {vdd}
+ 916.0500n 0)
Vf0 dtc_f0 0 pwl(0.0000n 0 144.0000n 0 144.0500n {vdd} 148.0000n {vdd} 148.0500n 0 152.0000n 0 152.0500n {vdd} 156.0000n {vdd}
+ 156.0500n 0 160.0000n 0 160.0500n {vdd} 164.0000n {vdd} 164.0500n 0 168.0000n 0 168.0500n {vdd} 172.0000n {vdd}
+ 172.0500n 0 176.0000n 0 176.0500n {vdd} 180.0000n {vdd} 180.0500n 0 184.0000n 0 184.0500n {vdd} 188.0000n {vdd}
+ 188.0500n 0 192.0000n 0 192.0500n {vdd} 196.0000n {vdd} 196.0500n 0 200.0000n 0 200.0500n {vdd} 204.0000n {vdd}
+ 204.0500n 0 208.0000n 0 208.0500n {vdd} 212.0000n {vdd} 212.0500n 0 216.0000n 0 216.0500n {vdd} 220.0000n {vdd}
+ 220.0500n 0 224.0000n 0 224.0500n {vdd} 228.0000n {vdd} 228.0500n 0 232.0000n 0 232.0500n {vdd} 236.0000n {vdd}
+ 236.0500n 0 240.0000n 0 240.0500n {vdd} 244.0000n {vdd} 244.0500n 0 248.0000n 0 248.0500n {vdd} 252.0000n {vdd}
+ 252.0500n 0 256.0000n 0 256.0500n {vdd} 260.0000n {vdd} 260.0500n 0 264.0000n 0 264.0500n {vdd} 268.0000n {vdd}
+ 268.0500n 0 272.0000n 0 272.0500n {vdd} 276.0000n {vdd} 276.0500n 0 280.0000n 0 280.0500n {vdd} 284.0000n {vdd}
+ 284.0500n 0 288.0000n 0 288.0500n {vdd} 292.0000n {vdd} 292.0500n 0 296.0000n 0 296.0500n {vdd} 300.0000n {vdd}
+ 300.0500n 0 304.0000n 0 304.0500n {vdd} 308.0000n {vdd} 308.0500n 0 312.0000n 0 312.0500n {vdd} 316.0000n {vdd}
+ 316.0500n 0 320.0000n 0 320.0500n {vdd} 324.0000n {vdd} 324.0500n 0 328.0000n 0 328.0500n {vdd} 332.0000n {vdd}
+ 332.0500n 0 336.0000n 0 336.0500n {vdd} 340.0000n {vdd} 340.0500n 0 344.0000n 0 344.0500n {vdd} 348.0000n {vdd}
+ 348.0500n 0 352.0000n 0 352.0500n {vdd} 356.0000n {vdd} 356.0500n 0 360.0000n 0 360.0500n {vdd} 364.0000n {vdd}
+ 364.0500n 0 368.0000n 0 368.0500n {vdd} 372.0000n {vdd} 372.0500n 0 376.0000n 0 376.0500n {vdd} 380.0000n {vdd}
+ 380.0500n 0 384.0000n 0 384.0500n {vdd} 388.0000n {vdd} 388.0500n 0 392.0000n 0 392.0500n {vdd} 396.0000n {vdd}
+ 396.0500n 0 404.0000n 0 404.0500n {vdd} 408.0000n {vdd} 408.0500n 0 412.0000n 0 412.0500n {vdd} 416.0000n {vdd}
+ 416.0500n 0 420.0000n 0 420.0500n {vdd} 424.0000n {vdd} 424.0500n 0 428.0000n 0 428.0500n {vdd} 432.0000n {vdd}
+ 432.0500n 0 436.0000n 0 436.0500n {vdd} 440.0000n {vdd} 440.0500n 0 444.0000n 0 444.0500n {vdd} 448.0000n {vdd}
+ 448.0500n 0 452.0000n 0 452.0500n {vdd} 456.0000n {vdd} 456.0500n 0 460.0000n 0 460.0500n {vdd} 464.0000n {vdd}
+ 464.0500n 0 468.0000n 0 468.0500n {vdd} 472.0000n {vdd} 472.0500n 0 476.0000n 0 476.0500n {vdd} 480.0000n {vdd}
+ 480.0500n 0 484.0000n 0 484.0500n {vdd} 488.0000n {vdd} 488.0500n 0 492.0000n 0 492.0500n {vdd} 496.0000n {vdd}
+ 496.0500n 0 500.0000n 0 500.0500n {vdd} 504.0000n {vdd} 504.0500n 0 508.0000n 0 508.0500n {vdd} 512.0000n {vdd}
+ 512.0500n 0 516.0000n 0 516.0500n {vdd} 520.0000n {vdd} 520.0500n 0 524.0000n 0 524.0500n {vdd} 528.0000n {vdd}
+ 528.0500n 0 532.0000n 0 532.0500n {vdd} 536.0000n {vdd} 536.0500n 0 540.0000n 0 540.0500n {vdd} 544.0000n {vdd}
+ 544.0500n 0 548.0000n 0 548.0500n {vdd} 552.0000n {vdd} 552.0500n 0 556.0000n 0 556.0500n {vdd} 560.0000n {vdd}
+ 560.0500n 0 564.0000n 0 564.0500n {vdd} 568.0000n {vdd} 568.0500n 0 572.0000n 0 572.0500n {vdd} 576.0000n {vdd}
+ 576.0500n 0 580.0000n 0 580.0500n {vdd} 584.0000n {vdd} 584.0500n 0 588.0000n 0 588.0500n {vdd} 592.0000n {vdd}
+ 592.0500n 0 596.0000n 0 596.0500n {vdd} 600.0000n {vdd} 600.0500n 0 604.0000n 0 604.0500n {vdd} 608.0000n {vdd}
+ 608.0500n 0 612.0000n 0 612.0500n {vdd} 616.0000n {vdd} 616.0500n 0 620.0000n 0 620.0500n {vdd} 624.0000n {vdd}
+ 624.0500n 0 628.0000n 0 628.0500n {vdd} 632.0000n {vdd} 632.0500n 0 636.0000n 0 636.0500n {vdd} 640.0000n {vdd}
+ 640.0500n 0 644.0000n 0 644.0500n {vdd} 648.0000n {vdd} 648.0500n 0 652.0000n 0 652.0500n {vdd} 656.0000n {vdd}
+ 656.0500n 0 664.0000n 0 664.0500n {vdd} 668.0000n {vdd} 668.0500n 0 672.0000n 0 672.0500n {vdd} 676.0000n {vdd}
+ 676.0500n 0 680.0000n 0 680.0500n {vdd} 684.0000n {vdd} 684.0500n 0 688.0000n 0 688.0500n {vdd} 692.0000n {vdd}
+ 692.0500n 0 696.0000n 0 696.0500n {vdd} 700.0000n {vdd} 700.0500n 0 704.0000n 0 704.0500n {vdd} 708.0000n {vdd}
+ 708.0500n 0 712.0000n 0 712.0500n {vdd} 716.0000n {vdd} 716.0500n 0 720.0000n 0 720.0500n {vdd} 724.0000n {vdd}
+ 724.0500n 0 728.0000n 0 728.0500n {vdd} 732.0000n {vdd} 732.0500n 0 736.0000n 0 736.0500n {vdd} 740.0000n {vdd}
+ 740.0500n 0 744.0000n 0 744.0500n {vdd} 748.0000n {vdd} 748.0500n 0 752.0000n 0 752.0500n {vdd} 756.0000n {vdd}
+ 756.0500n 0 760.0000n 0 760.0500n {vdd} 764.0000n {vdd} 764.0500n 0 768.0000n 0 768.0500n {vdd} 772.0000n {vdd}
+ 772.0500n 0 776.0000n 0 776.0500n {vdd} 780.0000n {vdd} 780.0500n 0 784.0000n 0 784.0500n {vdd} 788.0000n {vdd}
+ 788.0500n 0 792.0000n 0 792.0500n {vdd} 796.0000n {vdd} 796.0500n 0 800.0000n 0 800.0500n {vdd} 804.0000n {vdd}
+ 804.0500n 0 808.0000n 0 808.0500n {vdd} 812.0000n {vdd} 812.0500n 0 816.0000n 0 816.0500n {vdd} 820.0000n {vdd}
+ 820.0500n 0 824.0000n 0 824.0500n {vdd} 828.0000n {vdd} 828.0500n 0 832.0000n 0 832.0500n {vdd} 836.0000n {vdd}
+ 836.0500n 0 840.0000n 0 840.0500n {vdd} 844.0000n {vdd} 844.0500n 0 848.0000n 0 848.0500n {vdd} 852.0000n {vdd}
+ 852.0500n 0 856.0000n 0 856.0500n {vdd} 860.0000n {vdd} 860.0500n 0 864.0000n 0 864.0500n {vdd} 868.0000n {vdd}
+ 868.0500n 0 872.0000n 0 872.0500n {vdd} 876.0000n {vdd} 876.0500n 0 880.0000n 0 880.0500n {vdd} 884.0000n {vdd}
+ 884.0500n 0 888.0000n 0 888.0500n {vdd} 892.0000n {vdd} 892.0500n 0 896.0000n 0 896.0500n {vdd} 900.0000n {vdd}
+ 900.0500n 0 904.0000n 0 904.0500n {vdd} 908.0000n {vdd} 908.0500n 0 912.0000n 0 912.0500n {vdd} 916.0000n {vdd}
+ 916.0500n 0)
Vmode mode_hi 0 pwl(0.0000n {vdd} 928.0000n {vdd} 928.0500n 0)
* outputs into the 150 um lines to the logic (30 fF each)
Cbb bb_late 0 30f
Cwe win_early 0 30f
Cwl win_late 0 30f
Xdut ref_clk div_clk dtc_c4 dtc_c3 dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 dtc_f0 mode_hi bb_late win_early win_late vdd 0 bbpd
* trap, reltol 1e-4, steps bounded at 5 ps: fine steps then agree with a 2 ps bound within
* ~0.03 ps (runs build/runs/bbpd/acc_A, acc_D); looser settings moved them by 0.1 to 0.6 ps
.option method=trap reltol=1e-4
.tran 5p 941.000n 0 5p
.control
save ref_clk div_clk xdut.clk xdut.dl xdut.dm xdut.de
run
wrdata dtc_wave.txt v(ref_clk) v(xdut.clk) v(div_clk) v(xdut.dl) v(xdut.dm) v(xdut.de)
echo "cycles = 235"
quit
.endc
.end
