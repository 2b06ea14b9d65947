* sram_rowdec
.subckt sram_rowdec AL2 AL3 AL4 AL5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
xna2 al2_b AL2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ two NAND inputs, off the clock path
xpa2 al2_b AL2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ balances the n device
xna3 al3_b AL3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as AL2
xpa3 al3_b AL3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as AL2
xna4 al4_b AL4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as AL2
xpa4 al4_b AL4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as AL2
xna5 al5_b AL5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as AL2
xpa5 al5_b AL5 VDD VDD sg13_lv_pmos w=0.50u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as AL2

* low predecoder, AL3 AL2
xnl0a low0_b al3_b low0_s VSS sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=0.34u $ stack of two into four NOR inputs and 5 fF
xnl0b low0_s al2_b VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.136p ad=0.272p ps=0.34u pd=2.28u $ as a
xpl0a low0_b al3_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ deselect edge, not critical
xpl0b low0_b al2_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as a
xnl1a low1_b al3_b low1_s VSS sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=0.34u $ as low0
xnl1b low1_s AL2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.136p ad=0.272p ps=0.34u pd=2.28u $ as low0
xpl1a low1_b al3_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xpl1b low1_b AL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xnl2a low2_b AL3 low2_s VSS sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=0.34u $ as low0
xnl2b low2_s al2_b VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.136p ad=0.272p ps=0.34u pd=2.28u $ as low0
xpl2a low2_b AL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xpl2b low2_b al2_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xnl3a low3_b AL3 low3_s VSS sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=0.34u $ as low0
xnl3b low3_s AL2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.136p ad=0.272p ps=0.34u pd=2.28u $ as low0
xpl3a low3_b AL3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xpl3b low3_b AL2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0

* high predecoder, AL5 AL4
xnh0a high0_b al5_b high0_s VSS sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=0.34u $ as low0
xnh0b high0_s al4_b VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.136p ad=0.272p ps=0.34u pd=2.28u $ as low0
xph0a high0_b al5_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xph0b high0_b al4_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xnh1a high1_b al5_b high1_s VSS sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=0.34u $ as low0
xnh1b high1_s AL4 VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.136p ad=0.272p ps=0.34u pd=2.28u $ as low0
xph1a high1_b al5_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xph1b high1_b AL4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xnh2a high2_b AL5 high2_s VSS sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=0.34u $ as low0
xnh2b high2_s al4_b VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.136p ad=0.272p ps=0.34u pd=2.28u $ as low0
xph2a high2_b AL5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xph2b high2_b al4_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xnh3a high3_b AL5 high3_s VSS sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.136p ps=2.28u pd=0.34u $ as low0
xnh3b high3_s AL4 VSS VSS sg13_lv_nmos w=0.80u l=0.13u as=0.136p ad=0.272p ps=0.34u pd=2.28u $ as low0
xph3a high3_b AL5 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0
xph3b high3_b AL4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as low0

* enable, shared by all rows
xnen wlen_b WLEN VSS VSS sg13_lv_nmos w=2.00u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 NOR inputs and wire, about 45 fF, on the wordline rise
xpen wlen_b WLEN VDD VDD sg13_lv_pmos w=3.00u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ ends every wordline at once

* predecode and enable wires
xwen wlen_b VSS cparasitic c=5f
xwl0 low0_b VSS cparasitic c=5f
xwl1 low1_b VSS cparasitic c=5f
xwl2 low2_b VSS cparasitic c=5f
xwl3 low3_b VSS cparasitic c=5f
xwh0 high0_b VSS cparasitic c=2f
xwh1 high1_b VSS cparasitic c=2f
xwh2 high2_b VSS cparasitic c=2f
xwh3 high3_b VSS cparasitic c=2f

* row 0
xn0a select0 low0_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ pull-down speed not critical, keeps inputs light
xn0b select0 high0_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ same as a
xn0c select0 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ ends the wordline when WLEN falls
xp0a stack0a low0_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ three in series, about 0.4u equivalent
xp0b stack0b high0_b stack0a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ same as a
xp0c select0 wlen_b stack0b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ nearest the output because WLEN_B arrives last
xn0d drive0 select0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ drives the 3.4u final stage
xp0d drive0 select0 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as n
xn0w WL0 drive0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the wordline down when WLEN falls
xp0w WL0 drive0 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 17 fF of wordline, 0.11 ns rise at ss

* row 1
xn1a select1 low1_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn1b select1 high0_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn1c select1 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp1a stack1a low1_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp1b stack1b high0_b stack1a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp1c select1 wlen_b stack1b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn1d drive1 select1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp1d drive1 select1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn1w WL1 drive1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp1w WL1 drive1 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 2
xn2a select2 low2_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn2b select2 high0_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn2c select2 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp2a stack2a low2_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp2b stack2b high0_b stack2a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp2c select2 wlen_b stack2b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn2d drive2 select2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp2d drive2 select2 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn2w WL2 drive2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp2w WL2 drive2 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 3
xn3a select3 low3_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn3b select3 high0_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn3c select3 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp3a stack3a low3_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp3b stack3b high0_b stack3a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp3c select3 wlen_b stack3b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn3d drive3 select3 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp3d drive3 select3 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn3w WL3 drive3 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp3w WL3 drive3 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 4
xn4a select4 low0_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn4b select4 high1_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn4c select4 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp4a stack4a low0_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp4b stack4b high1_b stack4a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp4c select4 wlen_b stack4b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn4d drive4 select4 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp4d drive4 select4 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn4w WL4 drive4 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp4w WL4 drive4 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 5
xn5a select5 low1_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn5b select5 high1_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn5c select5 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp5a stack5a low1_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp5b stack5b high1_b stack5a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp5c select5 wlen_b stack5b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn5d drive5 select5 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp5d drive5 select5 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn5w WL5 drive5 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp5w WL5 drive5 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 6
xn6a select6 low2_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn6b select6 high1_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn6c select6 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp6a stack6a low2_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp6b stack6b high1_b stack6a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp6c select6 wlen_b stack6b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn6d drive6 select6 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp6d drive6 select6 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn6w WL6 drive6 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp6w WL6 drive6 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 7
xn7a select7 low3_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn7b select7 high1_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn7c select7 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp7a stack7a low3_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp7b stack7b high1_b stack7a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp7c select7 wlen_b stack7b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn7d drive7 select7 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp7d drive7 select7 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn7w WL7 drive7 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp7w WL7 drive7 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 8
xn8a select8 low0_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn8b select8 high2_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn8c select8 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp8a stack8a low0_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp8b stack8b high2_b stack8a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp8c select8 wlen_b stack8b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn8d drive8 select8 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp8d drive8 select8 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn8w WL8 drive8 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp8w WL8 drive8 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 9
xn9a select9 low1_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn9b select9 high2_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn9c select9 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp9a stack9a low1_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp9b stack9b high2_b stack9a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp9c select9 wlen_b stack9b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn9d drive9 select9 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp9d drive9 select9 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn9w WL9 drive9 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp9w WL9 drive9 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 10
xn10a select10 low2_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn10b select10 high2_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn10c select10 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp10a stack10a low2_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp10b stack10b high2_b stack10a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp10c select10 wlen_b stack10b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn10d drive10 select10 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp10d drive10 select10 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn10w WL10 drive10 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp10w WL10 drive10 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 11
xn11a select11 low3_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn11b select11 high2_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn11c select11 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp11a stack11a low3_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp11b stack11b high2_b stack11a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp11c select11 wlen_b stack11b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn11d drive11 select11 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp11d drive11 select11 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn11w WL11 drive11 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp11w WL11 drive11 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 12
xn12a select12 low0_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn12b select12 high3_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn12c select12 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp12a stack12a low0_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp12b stack12b high3_b stack12a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp12c select12 wlen_b stack12b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn12d drive12 select12 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp12d drive12 select12 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn12w WL12 drive12 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp12w WL12 drive12 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 13
xn13a select13 low1_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn13b select13 high3_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn13c select13 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp13a stack13a low1_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp13b stack13b high3_b stack13a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp13c select13 wlen_b stack13b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn13d drive13 select13 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp13d drive13 select13 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn13w WL13 drive13 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp13w WL13 drive13 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 14
xn14a select14 low2_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn14b select14 high3_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn14c select14 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp14a stack14a low2_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp14b stack14b high3_b stack14a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp14c select14 wlen_b stack14b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn14d drive14 select14 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp14d drive14 select14 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn14w WL14 drive14 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp14w WL14 drive14 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

* row 15
xn15a select15 low3_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn15b select15 high3_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xn15c select15 wlen_b VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp15a stack15a low3_b VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.204p ps=3.08u pd=0.34u $ as row 0
xp15b stack15b high3_b stack15a VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.204p ps=0.34u pd=0.34u $ as row 0
xp15c select15 wlen_b stack15b VDD sg13_lv_pmos w=1.20u l=0.13u as=0.204p ad=0.408p ps=0.34u pd=3.08u $ as row 0
xn15d drive15 select15 VSS VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as row 0
xp15d drive15 select15 VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as row 0
xn15w WL15 drive15 VSS VSS sg13_lv_nmos w=1.00u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as row 0
xp15w WL15 drive15 VDD VDD sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ as row 0

.ends sram_rowdec
