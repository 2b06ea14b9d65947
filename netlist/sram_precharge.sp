* sram_precharge
.subckt sram_precharge BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 PCH_B VDD

* column 0
xpbl0 BL0 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb0 BLB0 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq0 BL0 PCH_B BLB0 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 1
xpbl1 BL1 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb1 BLB1 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq1 BL1 PCH_B BLB1 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 2
xpbl2 BL2 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb2 BLB2 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq2 BL2 PCH_B BLB2 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 3
xpbl3 BL3 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb3 BLB3 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq3 BL3 PCH_B BLB3 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 4
xpbl4 BL4 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb4 BLB4 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq4 BL4 PCH_B BLB4 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 5
xpbl5 BL5 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb5 BLB5 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq5 BL5 PCH_B BLB5 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 6
xpbl6 BL6 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb6 BLB6 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq6 BL6 PCH_B BLB6 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 7
xpbl7 BL7 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb7 BLB7 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq7 BL7 PCH_B BLB7 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 8
xpbl8 BL8 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb8 BLB8 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq8 BL8 PCH_B BLB8 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 9
xpbl9 BL9 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb9 BLB9 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq9 BL9 PCH_B BLB9 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 10
xpbl10 BL10 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb10 BLB10 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq10 BL10 PCH_B BLB10 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 11
xpbl11 BL11 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb11 BLB11 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq11 BL11 PCH_B BLB11 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 12
xpbl12 BL12 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb12 BLB12 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq12 BL12 PCH_B BLB12 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 13
xpbl13 BL13 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb13 BLB13 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq13 BL13 PCH_B BLB13 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 14
xpbl14 BL14 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb14 BLB14 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq14 BL14 PCH_B BLB14 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together

* column 15
xpbl15 BL15 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpblb15 BLB15 PCH_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.2040p ad=0.2040p ps=1.88u pd=1.88u $ a written bitline is back within 5% in 0.54 ns at ss, margin for the drawn load
xpeq15 BL15 PCH_B BLB15 VDD sg13_lv_pmos w=0.40u l=0.13u as=0.1360p ad=0.1360p ps=1.48u pd=1.48u $ smaller than the pull-ups, only has to pull the pair together
.ends sram_precharge
