* ----------------------------------------------------------------------------
* hb_bist_gates.spice  Self-test as synthesised kit gates
* ----------------------------------------------------------------------------
* Typed by scripts/hb_bist_gates.tcl through Yosys from rtl/hb_bist.sv; edit
* those, not this file. Synthesis only: the stock flow's port buffers, hold-delay
* cells and clock tree are not in it. VDD is the self-test's own supply.
* 197 cells:
*   sky130_fd_sc_hd__a21o_1            1
*   sky130_fd_sc_hd__a21oi_1           6
*   sky130_fd_sc_hd__a2bb2oi_1         1
*   sky130_fd_sc_hd__a31oi_1           1
*   sky130_fd_sc_hd__a41oi_1           1
*   sky130_fd_sc_hd__and2_0           10
*   sky130_fd_sc_hd__and3_1            1
*   sky130_fd_sc_hd__and4_1            2
*   sky130_fd_sc_hd__buf_2            15
*   sky130_fd_sc_hd__clkinv_1          8
*   sky130_fd_sc_hd__conb_1            1
*   sky130_fd_sc_hd__dfrtn_1          59
*   sky130_fd_sc_hd__nand2_1          14
*   sky130_fd_sc_hd__nand2b_1          4
*   sky130_fd_sc_hd__nand3_1           5
*   sky130_fd_sc_hd__nand4_1           4
*   sky130_fd_sc_hd__nor2_1           20
*   sky130_fd_sc_hd__nor2b_1           1
*   sky130_fd_sc_hd__nor3_1            6
*   sky130_fd_sc_hd__nor4_1            3
*   sky130_fd_sc_hd__nor4bb_1          1
*   sky130_fd_sc_hd__o21a_1            3
*   sky130_fd_sc_hd__o21ai_0           4
*   sky130_fd_sc_hd__o21bai_1          2
*   sky130_fd_sc_hd__o221ai_1          1
*   sky130_fd_sc_hd__o22ai_1           2
*   sky130_fd_sc_hd__o32a_1            1
*   sky130_fd_sc_hd__or2_0             1
*   sky130_fd_sc_hd__xnor2_1          11
*   sky130_fd_sc_hd__xor2_1            8

.subckt hb_bist VDD VSS CLK TEST
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ WE HOLD PASS
x_120_ element0 VSS VSS VDD VDD _107_ sky130_fd_sc_hd__clkinv_1
x_121_ count7 VSS VSS VDD VDD _108_ sky130_fd_sc_hd__clkinv_1
x_122_ count8 VSS VSS VDD VDD _109_ sky130_fd_sc_hd__clkinv_1
x_123_ count9 VSS VSS VDD VDD _110_ sky130_fd_sc_hd__clkinv_1
x_124_ count16 VSS VSS VDD VDD _111_ sky130_fd_sc_hd__clkinv_1
x_125_ count17 VSS VSS VDD VDD _112_ sky130_fd_sc_hd__clkinv_1
x_126_ sampled_last VSS VSS VDD VDD _113_ sky130_fd_sc_hd__clkinv_1
x_127_ element0 element2 VSS VSS VDD VDD _114_ sky130_fd_sc_hd__nor2_1
x_128_ element1 _114_ VSS VSS VDD VDD _000_ sky130_fd_sc_hd__and2_0
x_129_ element2 element0 VSS VSS VDD VDD _115_ sky130_fd_sc_hd__nand2b_1
x_130_ element0 element1 VSS VSS VDD VDD _116_ sky130_fd_sc_hd__nand2_1
x_131_ element0 element1 element2 VSS VSS VDD VDD _117_ sky130_fd_sc_hd__and3_1
x_132_ _000_ _117_ VSS VSS VDD VDD _118_ sky130_fd_sc_hd__nor2_1
x_133_ address2 _118_ VSS VSS VDD VDD _003_ sky130_fd_sc_hd__and2_0
x_134_ address1 _118_ VSS VSS VDD VDD _002_ sky130_fd_sc_hd__and2_0
x_135_ address0 _118_ VSS VSS VDD VDD _001_ sky130_fd_sc_hd__and2_0
x_136_ phase _114_ VSS VSS VDD VDD _035_ sky130_fd_sc_hd__nor2_1
x_137_ element1 element2 VSS VSS VDD VDD _036_ sky130_fd_sc_hd__nor2b_1
x_138_ element1 element2 VSS VSS VDD VDD _037_ sky130_fd_sc_hd__nand2b_1
x_139_ _115_ _037_ VSS VSS VDD VDD _038_ sky130_fd_sc_hd__and2_0
x_140_ element1 _115_ _035_ VSS VSS VDD VDD is_write sky130_fd_sc_hd__a21oi_1
x_141_ address3 _118_ VSS VSS VDD VDD _004_ sky130_fd_sc_hd__and2_0
x_142_ _107_ element1 element2 VSS VSS VDD VDD _039_ sky130_fd_sc_hd__nand3_1
x_143_ phase _038_ _039_ VSS VSS VDD VDD is_read sky130_fd_sc_hd__o21ai_0
x_144_ element2 _116_ _037_ _107_ VSS VSS VDD VDD read_value sky130_fd_sc_hd__o22ai_1
x_145_ address3 _037_ VSS VSS VDD VDD _040_ sky130_fd_sc_hd__nor2_1
x_146_ address0 address1 VSS VSS VDD VDD _041_ sky130_fd_sc_hd__nor2_1
x_147_ _040_ _041_ VSS VSS VDD VDD _042_ sky130_fd_sc_hd__nand2_1
x_148_ address2 _042_ VSS VSS VDD VDD _043_ sky130_fd_sc_hd__nor2_1
x_149_ address3 _037_ VSS VSS VDD VDD _044_ sky130_fd_sc_hd__and2_0
x_150_ address0 address1 VSS VSS VDD VDD _045_ sky130_fd_sc_hd__nand2_1
x_151_ address0 address2 address1 _044_ _043_ VSS VSS VDD VDD _046_ sky130_fd_sc_hd__a41oi_1
x_152_ _039_ _046_ VSS VSS VDD VDD _005_ sky130_fd_sc_hd__nor2_1
x_153_ element0 element2 element1 count0 VSS VSS VDD VDD _047_ sky130_fd_sc_hd__nor4bb_1
x_154_ count1 _047_ VSS VSS VDD VDD _048_ sky130_fd_sc_hd__nand2_1
x_155_ count1 count2 count3 _047_ VSS VSS VDD VDD _049_ sky130_fd_sc_hd__and4_1
x_156_ count4 _049_ VSS VSS VDD VDD _050_ sky130_fd_sc_hd__and2_0
x_157_ count5 _050_ VSS VSS VDD VDD _051_ sky130_fd_sc_hd__nand2_1
x_158_ count4 count5 count6 _049_ VSS VSS VDD VDD _052_ sky130_fd_sc_hd__nand4_1
x_159_ _108_ _052_ VSS VSS VDD VDD _053_ sky130_fd_sc_hd__nor2_1
x_160_ _108_ _109_ _110_ _052_ VSS VSS VDD VDD _054_ sky130_fd_sc_hd__nor4_1
x_161_ count10 _054_ VSS VSS VDD VDD _055_ sky130_fd_sc_hd__and2_0
x_162_ count10 count11 count12 _054_ VSS VSS VDD VDD _056_ sky130_fd_sc_hd__and4_1
x_163_ count13 _056_ VSS VSS VDD VDD _057_ sky130_fd_sc_hd__and2_0
x_164_ count14 _057_ VSS VSS VDD VDD _058_ sky130_fd_sc_hd__nand2_1
x_165_ count13 count14 count15 _056_ VSS VSS VDD VDD _059_ sky130_fd_sc_hd__nand4_1
x_166_ _111_ _059_ VSS VSS VDD VDD _060_ sky130_fd_sc_hd__nor2_1
x_167_ count16 _059_ VSS VSS VDD VDD _006_ sky130_fd_sc_hd__xnor2_1
x_168_ count15 _058_ VSS VSS VDD VDD _007_ sky130_fd_sc_hd__xnor2_1
x_169_ count14 _057_ VSS VSS VDD VDD _008_ sky130_fd_sc_hd__xor2_1
x_170_ count13 _056_ VSS VSS VDD VDD _009_ sky130_fd_sc_hd__xor2_1
x_171_ phase _038_ VSS VSS VDD VDD _010_ sky130_fd_sc_hd__xnor2_1
x_172_ is_write _039_ VSS VSS VDD VDD _061_ sky130_fd_sc_hd__nand2b_1
x_173_ _061_ VSS VSS VDD VDD _062_ sky130_fd_sc_hd__clkinv_1
x_174_ element2 _116_ _036_ _107_ VSS VSS VDD VDD _063_ sky130_fd_sc_hd__a2bb2oi_1
x_175_ _046_ _063_ VSS VSS VDD VDD _064_ sky130_fd_sc_hd__nor2_1
x_176_ _062_ _064_ VSS VSS VDD VDD _065_ sky130_fd_sc_hd__nor2_1
x_177_ _040_ _044_ VSS VSS VDD VDD _066_ sky130_fd_sc_hd__nor2_1
x_178_ address2 _036_ VSS VSS VDD VDD _067_ sky130_fd_sc_hd__nand2_1
x_179_ address2 _037_ VSS VSS VDD VDD _068_ sky130_fd_sc_hd__xnor2_1
x_180_ _037_ _041_ _045_ VSS VSS VDD VDD _069_ sky130_fd_sc_hd__o21ai_0
x_181_ _068_ _069_ VSS VSS VDD VDD _070_ sky130_fd_sc_hd__nand2_1
x_182_ _067_ _070_ _066_ VSS VSS VDD VDD _071_ sky130_fd_sc_hd__a21oi_1
x_183_ _066_ _067_ _070_ VSS VSS VDD VDD _072_ sky130_fd_sc_hd__nand3_1
x_184_ _046_ _072_ VSS VSS VDD VDD _073_ sky130_fd_sc_hd__nand2_1
x_185_ _071_ _073_ _065_ VSS VSS VDD VDD _074_ sky130_fd_sc_hd__o21ai_0
x_186_ address3 _061_ _074_ VSS VSS VDD VDD _011_ sky130_fd_sc_hd__o21a_1
x_187_ _111_ _112_ _059_ _062_ _046_ VSS VSS VDD VDD _075_ sky130_fd_sc_hd__o32a_1
x_188_ _107_ _075_ VSS VSS VDD VDD _076_ sky130_fd_sc_hd__nor2_1
x_189_ _116_ _075_ element2 VSS VSS VDD VDD _012_ sky130_fd_sc_hd__o21bai_1
x_190_ sample13 sample11 sample12 VSS VSS VDD VDD _077_ sky130_fd_sc_hd__nand3_1
x_191_ sample8 sample15 VSS VSS VDD VDD _078_ sky130_fd_sc_hd__nand2_1
x_192_ sample10 sample9 sample14 sampled_value VSS VSS VDD VDD _079_ sky130_fd_sc_hd__nand4_1
x_193_ _077_ _078_ _079_ VSS VSS VDD VDD _080_ sky130_fd_sc_hd__nor3_1
x_194_ sample13 sample11 sample12 VSS VSS VDD VDD _081_ sky130_fd_sc_hd__nor3_1
x_195_ sample8 sample15 sample10 sampled_value VSS VSS VDD VDD _082_ sky130_fd_sc_hd__nor4_1
x_196_ _081_ _082_ VSS VSS VDD VDD _083_ sky130_fd_sc_hd__nand2_1
x_197_ sample9 sample14 _083_ VSS VSS VDD VDD _084_ sky130_fd_sc_hd__nor3_1
x_198_ sample6 sample2 sample5 VSS VSS VDD VDD _085_ sky130_fd_sc_hd__nor3_1
x_199_ sampled_value sample1 sample0 sample3 VSS VSS VDD VDD _086_ sky130_fd_sc_hd__nor4_1
x_200_ _085_ _086_ VSS VSS VDD VDD _087_ sky130_fd_sc_hd__nand2_1
x_201_ sample7 sample4 _087_ VSS VSS VDD VDD _088_ sky130_fd_sc_hd__nor3_1
x_202_ sample6 sample2 sample5 VSS VSS VDD VDD _089_ sky130_fd_sc_hd__nand3_1
x_203_ sampled_value sample1 VSS VSS VDD VDD _090_ sky130_fd_sc_hd__nand2_1
x_204_ sample0 sample7 sample4 sample3 VSS VSS VDD VDD _091_ sky130_fd_sc_hd__nand4_1
x_205_ _089_ _090_ _091_ VSS VSS VDD VDD _092_ sky130_fd_sc_hd__nor3_1
x_206_ _080_ _084_ _088_ _092_ VSS VSS VDD VDD _093_ sky130_fd_sc_hd__o22ai_1
x_207_ sampled_read _093_ failed VSS VSS VDD VDD _013_ sky130_fd_sc_hd__a21o_1
x_208_ count11 _055_ count12 VSS VSS VDD VDD _094_ sky130_fd_sc_hd__a21oi_1
x_209_ _056_ _094_ VSS VSS VDD VDD _014_ sky130_fd_sc_hd__nor2_1
x_210_ count11 _055_ VSS VSS VDD VDD _015_ sky130_fd_sc_hd__xor2_1
x_211_ count10 _054_ VSS VSS VDD VDD _016_ sky130_fd_sc_hd__xor2_1
x_212_ count8 _053_ count9 VSS VSS VDD VDD _095_ sky130_fd_sc_hd__a21oi_1
x_213_ _054_ _095_ VSS VSS VDD VDD _017_ sky130_fd_sc_hd__nor2_1
x_214_ _109_ _053_ VSS VSS VDD VDD _018_ sky130_fd_sc_hd__xnor2_1
x_215_ count7 _052_ VSS VSS VDD VDD _019_ sky130_fd_sc_hd__xnor2_1
x_216_ count6 _051_ VSS VSS VDD VDD _020_ sky130_fd_sc_hd__xnor2_1
x_217_ count5 _050_ VSS VSS VDD VDD _021_ sky130_fd_sc_hd__xor2_1
x_218_ count4 _049_ VSS VSS VDD VDD _022_ sky130_fd_sc_hd__xor2_1
x_219_ count1 count2 _047_ count3 VSS VSS VDD VDD _096_ sky130_fd_sc_hd__a31oi_1
x_220_ _049_ _096_ VSS VSS VDD VDD _023_ sky130_fd_sc_hd__nor2_1
x_221_ count2 _048_ VSS VSS VDD VDD _024_ sky130_fd_sc_hd__xnor2_1
x_222_ count1 _047_ VSS VSS VDD VDD _025_ sky130_fd_sc_hd__xor2_1
x_223_ count0 _000_ VSS VSS VDD VDD _097_ sky130_fd_sc_hd__nor2_1
x_224_ _047_ _097_ VSS VSS VDD VDD _026_ sky130_fd_sc_hd__nor2_1
x_225_ element1 _076_ VSS VSS VDD VDD _027_ sky130_fd_sc_hd__xor2_1
x_226_ element0 _075_ VSS VSS VDD VDD _028_ sky130_fd_sc_hd__xnor2_1
x_227_ address2 _061_ VSS VSS VDD VDD _098_ sky130_fd_sc_hd__nor2_1
x_228_ _068_ _069_ VSS VSS VDD VDD _099_ sky130_fd_sc_hd__or2_0
x_229_ _046_ _070_ _099_ VSS VSS VDD VDD _100_ sky130_fd_sc_hd__nand3_1
x_230_ _065_ _100_ _098_ VSS VSS VDD VDD _029_ sky130_fd_sc_hd__a21oi_1
x_231_ _041_ _045_ VSS VSS VDD VDD _101_ sky130_fd_sc_hd__nand2b_1
x_232_ _036_ _101_ VSS VSS VDD VDD _102_ sky130_fd_sc_hd__xnor2_1
x_233_ _046_ _102_ VSS VSS VDD VDD _103_ sky130_fd_sc_hd__nand2_1
x_234_ address1 _061_ VSS VSS VDD VDD _104_ sky130_fd_sc_hd__nor2_1
x_235_ _065_ _103_ _104_ VSS VSS VDD VDD _030_ sky130_fd_sc_hd__a21oi_1
x_236_ _113_ _013_ PASS VSS VSS VDD VDD _031_ sky130_fd_sc_hd__o21bai_1
x_237_ _112_ _060_ VSS VSS VDD VDD _032_ sky130_fd_sc_hd__xnor2_1
x_238_ address0 _043_ _065_ VSS VSS VDD VDD _105_ sky130_fd_sc_hd__o21ai_0
x_239_ address0 _061_ _105_ VSS VSS VDD VDD _033_ sky130_fd_sc_hd__o21a_1
x_240_ element1 _115_ _037_ element0 is_write VSS VSS VDD VDD _106_ sky130_fd_sc_hd__o221ai_1
x_241_ D0 is_write _106_ VSS VSS VDD VDD _034_ sky130_fd_sc_hd__o21a_1
x_301_ VSS VSS VDD VDD _119_ _301__lo sky130_fd_sc_hd__conb_1
x_302_ D0 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
x_303_ D0 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
x_304_ D0 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
x_305_ D0 VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
x_306_ D0 VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
x_307_ D0 VSS VSS VDD VDD D6 sky130_fd_sc_hd__buf_2
x_308_ D0 VSS VSS VDD VDD D7 sky130_fd_sc_hd__buf_2
x_309_ D0 VSS VSS VDD VDD D8 sky130_fd_sc_hd__buf_2
x_310_ D0 VSS VSS VDD VDD D9 sky130_fd_sc_hd__buf_2
x_311_ D0 VSS VSS VDD VDD D10 sky130_fd_sc_hd__buf_2
x_312_ D0 VSS VSS VDD VDD D11 sky130_fd_sc_hd__buf_2
x_313_ D0 VSS VSS VDD VDD D12 sky130_fd_sc_hd__buf_2
x_314_ D0 VSS VSS VDD VDD D13 sky130_fd_sc_hd__buf_2
x_315_ D0 VSS VSS VDD VDD D14 sky130_fd_sc_hd__buf_2
x_316_ D0 VSS VSS VDD VDD D15 sky130_fd_sc_hd__buf_2
xreg_A0 CLK _001_ reset_n VSS VSS VDD VDD A0 sky130_fd_sc_hd__dfrtn_1
xreg_A1 CLK _002_ reset_n VSS VSS VDD VDD A1 sky130_fd_sc_hd__dfrtn_1
xreg_A2 CLK _003_ reset_n VSS VSS VDD VDD A2 sky130_fd_sc_hd__dfrtn_1
xreg_A3 CLK _004_ reset_n VSS VSS VDD VDD A3 sky130_fd_sc_hd__dfrtn_1
xreg_address0 CLK _033_ reset_n VSS VSS VDD VDD address0 sky130_fd_sc_hd__dfrtn_1
xreg_address1 CLK _030_ reset_n VSS VSS VDD VDD address1 sky130_fd_sc_hd__dfrtn_1
xreg_address2 CLK _029_ reset_n VSS VSS VDD VDD address2 sky130_fd_sc_hd__dfrtn_1
xreg_address3 CLK _011_ reset_n VSS VSS VDD VDD address3 sky130_fd_sc_hd__dfrtn_1
xreg_count0 CLK _026_ reset_n VSS VSS VDD VDD count0 sky130_fd_sc_hd__dfrtn_1
xreg_count1 CLK _025_ reset_n VSS VSS VDD VDD count1 sky130_fd_sc_hd__dfrtn_1
xreg_count2 CLK _024_ reset_n VSS VSS VDD VDD count2 sky130_fd_sc_hd__dfrtn_1
xreg_count3 CLK _023_ reset_n VSS VSS VDD VDD count3 sky130_fd_sc_hd__dfrtn_1
xreg_count4 CLK _022_ reset_n VSS VSS VDD VDD count4 sky130_fd_sc_hd__dfrtn_1
xreg_count5 CLK _021_ reset_n VSS VSS VDD VDD count5 sky130_fd_sc_hd__dfrtn_1
xreg_count6 CLK _020_ reset_n VSS VSS VDD VDD count6 sky130_fd_sc_hd__dfrtn_1
xreg_count7 CLK _019_ reset_n VSS VSS VDD VDD count7 sky130_fd_sc_hd__dfrtn_1
xreg_count8 CLK _018_ reset_n VSS VSS VDD VDD count8 sky130_fd_sc_hd__dfrtn_1
xreg_count9 CLK _017_ reset_n VSS VSS VDD VDD count9 sky130_fd_sc_hd__dfrtn_1
xreg_count10 CLK _016_ reset_n VSS VSS VDD VDD count10 sky130_fd_sc_hd__dfrtn_1
xreg_count11 CLK _015_ reset_n VSS VSS VDD VDD count11 sky130_fd_sc_hd__dfrtn_1
xreg_count12 CLK _014_ reset_n VSS VSS VDD VDD count12 sky130_fd_sc_hd__dfrtn_1
xreg_count13 CLK _009_ reset_n VSS VSS VDD VDD count13 sky130_fd_sc_hd__dfrtn_1
xreg_count14 CLK _008_ reset_n VSS VSS VDD VDD count14 sky130_fd_sc_hd__dfrtn_1
xreg_count15 CLK _007_ reset_n VSS VSS VDD VDD count15 sky130_fd_sc_hd__dfrtn_1
xreg_count16 CLK _006_ reset_n VSS VSS VDD VDD count16 sky130_fd_sc_hd__dfrtn_1
xreg_count17 CLK _032_ reset_n VSS VSS VDD VDD count17 sky130_fd_sc_hd__dfrtn_1
xreg_D0 CLK _034_ reset_n VSS VSS VDD VDD D0 sky130_fd_sc_hd__dfrtn_1
xreg_element0 CLK _028_ reset_n VSS VSS VDD VDD element0 sky130_fd_sc_hd__dfrtn_1
xreg_element1 CLK _027_ reset_n VSS VSS VDD VDD element1 sky130_fd_sc_hd__dfrtn_1
xreg_element2 CLK _012_ reset_n VSS VSS VDD VDD element2 sky130_fd_sc_hd__dfrtn_1
xreg_failed CLK _013_ reset_n VSS VSS VDD VDD failed sky130_fd_sc_hd__dfrtn_1
xreg_HOLD CLK _000_ reset_n VSS VSS VDD VDD HOLD sky130_fd_sc_hd__dfrtn_1
xreg_launched_last CLK _005_ reset_n VSS VSS VDD VDD launched_last sky130_fd_sc_hd__dfrtn_1
xreg_launched_read CLK is_read reset_n VSS VSS VDD VDD launched_read sky130_fd_sc_hd__dfrtn_1
xreg_launched_value CLK read_value reset_n VSS VSS VDD VDD launched_value sky130_fd_sc_hd__dfrtn_1
xreg_PASS CLK _031_ reset_n VSS VSS VDD VDD PASS sky130_fd_sc_hd__dfrtn_1
xreg_phase CLK _010_ reset_n VSS VSS VDD VDD phase sky130_fd_sc_hd__dfrtn_1
xreg_reset_n CLK sync0 TEST VSS VSS VDD VDD reset_n sky130_fd_sc_hd__dfrtn_1
xreg_sample0 CLK Q0 reset_n VSS VSS VDD VDD sample0 sky130_fd_sc_hd__dfrtn_1
xreg_sample1 CLK Q1 reset_n VSS VSS VDD VDD sample1 sky130_fd_sc_hd__dfrtn_1
xreg_sample2 CLK Q2 reset_n VSS VSS VDD VDD sample2 sky130_fd_sc_hd__dfrtn_1
xreg_sample3 CLK Q3 reset_n VSS VSS VDD VDD sample3 sky130_fd_sc_hd__dfrtn_1
xreg_sample4 CLK Q4 reset_n VSS VSS VDD VDD sample4 sky130_fd_sc_hd__dfrtn_1
xreg_sample5 CLK Q5 reset_n VSS VSS VDD VDD sample5 sky130_fd_sc_hd__dfrtn_1
xreg_sample6 CLK Q6 reset_n VSS VSS VDD VDD sample6 sky130_fd_sc_hd__dfrtn_1
xreg_sample7 CLK Q7 reset_n VSS VSS VDD VDD sample7 sky130_fd_sc_hd__dfrtn_1
xreg_sample8 CLK Q8 reset_n VSS VSS VDD VDD sample8 sky130_fd_sc_hd__dfrtn_1
xreg_sample9 CLK Q9 reset_n VSS VSS VDD VDD sample9 sky130_fd_sc_hd__dfrtn_1
xreg_sample10 CLK Q10 reset_n VSS VSS VDD VDD sample10 sky130_fd_sc_hd__dfrtn_1
xreg_sample11 CLK Q11 reset_n VSS VSS VDD VDD sample11 sky130_fd_sc_hd__dfrtn_1
xreg_sample12 CLK Q12 reset_n VSS VSS VDD VDD sample12 sky130_fd_sc_hd__dfrtn_1
xreg_sample13 CLK Q13 reset_n VSS VSS VDD VDD sample13 sky130_fd_sc_hd__dfrtn_1
xreg_sample14 CLK Q14 reset_n VSS VSS VDD VDD sample14 sky130_fd_sc_hd__dfrtn_1
xreg_sample15 CLK Q15 reset_n VSS VSS VDD VDD sample15 sky130_fd_sc_hd__dfrtn_1
xreg_sampled_last CLK launched_last reset_n VSS VSS VDD VDD sampled_last sky130_fd_sc_hd__dfrtn_1
xreg_sampled_read CLK launched_read reset_n VSS VSS VDD VDD sampled_read sky130_fd_sc_hd__dfrtn_1
xreg_sampled_value CLK launched_value reset_n VSS VSS VDD VDD sampled_value sky130_fd_sc_hd__dfrtn_1
xreg_sync0 CLK _119_ TEST VSS VSS VDD VDD sync0 sky130_fd_sc_hd__dfrtn_1
xreg_WE CLK is_write reset_n VSS VSS VDD VDD WE sky130_fd_sc_hd__dfrtn_1
.ends hb_bist
