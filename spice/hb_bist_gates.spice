* ----------------------------------------------------------------------------
* hb_bist_gates.spice  Self-test as synthesised kit gates
* ----------------------------------------------------------------------------
* Typed by scripts/hb_bist_gates.tcl through Yosys from rtl/hb_bist.sv; edit
* those, not this file. Synthesis only: the stock flow's port buffers, hold-delay
* cells and clock tree are not in it. VDD is the self-test's own supply.
* 223 cells:
*   sky130_fd_sc_hd__a21boi_0          1
*   sky130_fd_sc_hd__a21o_1            2
*   sky130_fd_sc_hd__a21oi_1          10
*   sky130_fd_sc_hd__a31oi_1           1
*   sky130_fd_sc_hd__a41oi_1           2
*   sky130_fd_sc_hd__and2_0            3
*   sky130_fd_sc_hd__and3_1            1
*   sky130_fd_sc_hd__and4_1            1
*   sky130_fd_sc_hd__and4b_1           1
*   sky130_fd_sc_hd__buf_2            14
*   sky130_fd_sc_hd__clkinv_1          9
*   sky130_fd_sc_hd__conb_1            1
*   sky130_fd_sc_hd__dfrtn_1          65
*   sky130_fd_sc_hd__nand2_1          13
*   sky130_fd_sc_hd__nand2b_1          3
*   sky130_fd_sc_hd__nand3_1           5
*   sky130_fd_sc_hd__nand4_1           4
*   sky130_fd_sc_hd__nor2_1           24
*   sky130_fd_sc_hd__nor2b_1           6
*   sky130_fd_sc_hd__nor3_1            7
*   sky130_fd_sc_hd__nor3b_1           2
*   sky130_fd_sc_hd__nor4_1            4
*   sky130_fd_sc_hd__nor4b_1           1
*   sky130_fd_sc_hd__o21a_1            5
*   sky130_fd_sc_hd__o21ai_0           8
*   sky130_fd_sc_hd__o21bai_1          1
*   sky130_fd_sc_hd__o22ai_1           1
*   sky130_fd_sc_hd__o31a_1            1
*   sky130_fd_sc_hd__o31ai_1           1
*   sky130_fd_sc_hd__o32a_1            1
*   sky130_fd_sc_hd__or3_1             1
*   sky130_fd_sc_hd__xnor2_1          15
*   sky130_fd_sc_hd__xor2_1            9

.subckt hb_bist VDD VSS CLK TEST
+ Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ A3 A2 A1 A0
+ D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ WE HOLD PASS
x_141_ phase VSS VSS VDD VDD _137_ sky130_fd_sc_hd__clkinv_1
x_142_ address2 VSS VSS VDD VDD _138_ sky130_fd_sc_hd__clkinv_1
x_143_ count5 VSS VSS VDD VDD _139_ sky130_fd_sc_hd__clkinv_1
x_144_ count6 VSS VSS VDD VDD _040_ sky130_fd_sc_hd__clkinv_1
x_145_ count7 VSS VSS VDD VDD _041_ sky130_fd_sc_hd__clkinv_1
x_146_ count11 VSS VSS VDD VDD _042_ sky130_fd_sc_hd__clkinv_1
x_147_ count12 VSS VSS VDD VDD _043_ sky130_fd_sc_hd__clkinv_1
x_148_ count13 VSS VSS VDD VDD _044_ sky130_fd_sc_hd__clkinv_1
x_149_ sampled_last VSS VSS VDD VDD _045_ sky130_fd_sc_hd__clkinv_1
x_150_ element1 element3 VSS VSS VDD VDD _046_ sky130_fd_sc_hd__nor2_1
x_151_ element0 element2 VSS VSS VDD VDD _047_ sky130_fd_sc_hd__nor2_1
x_152_ element0 element2 _046_ VSS VSS VDD VDD holding sky130_fd_sc_hd__nor3_1
x_153_ element1 element2 VSS VSS VDD VDD _048_ sky130_fd_sc_hd__nand2_1
x_154_ element0 _046_ _048_ VSS VSS VDD VDD _049_ sky130_fd_sc_hd__nor3b_1
x_155_ _138_ _049_ VSS VSS VDD VDD _003_ sky130_fd_sc_hd__nor2_1
x_156_ _049_ address1 VSS VSS VDD VDD _002_ sky130_fd_sc_hd__nor2b_1
x_157_ _049_ address0 VSS VSS VDD VDD _001_ sky130_fd_sc_hd__nor2b_1
x_158_ element2 element0 VSS VSS VDD VDD _050_ sky130_fd_sc_hd__nor2b_1
x_159_ element0 element1 VSS VSS VDD VDD _051_ sky130_fd_sc_hd__nand2_1
x_160_ element2 _046_ VSS VSS VDD VDD _052_ sky130_fd_sc_hd__nand2_1
x_161_ element3 element2 _051_ _052_ VSS VSS VDD VDD _053_ sky130_fd_sc_hd__o31ai_1
x_162_ element0 _053_ VSS VSS VDD VDD _054_ sky130_fd_sc_hd__nand2_1
x_163_ element3 _048_ element0 VSS VSS VDD VDD _055_ sky130_fd_sc_hd__nor3b_1
x_164_ element3 _050_ _055_ VSS VSS VDD VDD _056_ sky130_fd_sc_hd__a21oi_1
x_165_ element1 element3 _050_ VSS VSS VDD VDD _057_ sky130_fd_sc_hd__nand3_1
x_166_ _054_ _057_ VSS VSS VDD VDD _058_ sky130_fd_sc_hd__nand2_1
x_167_ address0 _058_ VSS VSS VDD VDD _059_ sky130_fd_sc_hd__xor2_1
x_168_ address0 _058_ VSS VSS VDD VDD _060_ sky130_fd_sc_hd__xnor2_1
x_169_ _056_ _059_ _054_ VSS VSS VDD VDD _005_ sky130_fd_sc_hd__o21ai_0
x_170_ _049_ address3 VSS VSS VDD VDD _004_ sky130_fd_sc_hd__nor2b_1
x_171_ element1 _050_ VSS VSS VDD VDD _061_ sky130_fd_sc_hd__nor2b_1
x_172_ _053_ _061_ VSS VSS VDD VDD _062_ sky130_fd_sc_hd__nor2_1
x_173_ _046_ _047_ _055_ VSS VSS VDD VDD _063_ sky130_fd_sc_hd__a21oi_1
x_174_ _137_ _062_ _063_ VSS VSS VDD VDD is_write sky130_fd_sc_hd__o21ai_0
x_175_ element0 element3 _048_ _057_ VSS VSS VDD VDD _064_ sky130_fd_sc_hd__o31a_1
x_176_ phase _062_ _064_ VSS VSS VDD VDD is_read sky130_fd_sc_hd__o21ai_0
x_177_ _056_ _060_ _054_ VSS VSS VDD VDD _006_ sky130_fd_sc_hd__o21ai_0
x_178_ address1 address0 VSS VSS VDD VDD _065_ sky130_fd_sc_hd__nor2_1
x_179_ address2 address3 _052_ _065_ VSS VSS VDD VDD _066_ sky130_fd_sc_hd__nor4b_1
x_180_ address1 address0 VSS VSS VDD VDD _067_ sky130_fd_sc_hd__and2_0
x_181_ address2 address3 _052_ _067_ _066_ VSS VSS VDD VDD _068_ sky130_fd_sc_hd__a41oi_1
x_182_ _057_ _068_ VSS VSS VDD VDD _000_ sky130_fd_sc_hd__nor2_1
x_183_ count0 holding VSS VSS VDD VDD _069_ sky130_fd_sc_hd__and2_0
x_184_ _046_ _047_ count0 count1 VSS VSS VDD VDD _070_ sky130_fd_sc_hd__and4b_1
x_185_ count2 _070_ VSS VSS VDD VDD _071_ sky130_fd_sc_hd__nand2_1
x_186_ count2 count3 _070_ VSS VSS VDD VDD _072_ sky130_fd_sc_hd__nand3_1
x_187_ count2 count3 count4 _070_ VSS VSS VDD VDD _073_ sky130_fd_sc_hd__nand4_1
x_188_ _139_ _073_ VSS VSS VDD VDD _074_ sky130_fd_sc_hd__nor2_1
x_189_ _139_ _040_ _041_ _073_ VSS VSS VDD VDD _075_ sky130_fd_sc_hd__nor4_1
x_190_ count8 count9 _075_ VSS VSS VDD VDD _076_ sky130_fd_sc_hd__and3_1
x_191_ count8 _075_ count9 VSS VSS VDD VDD _077_ sky130_fd_sc_hd__a21oi_1
x_192_ _076_ _077_ VSS VSS VDD VDD _007_ sky130_fd_sc_hd__nor2_1
x_193_ count8 _075_ VSS VSS VDD VDD _008_ sky130_fd_sc_hd__xor2_1
x_194_ count6 _074_ count7 VSS VSS VDD VDD _078_ sky130_fd_sc_hd__a21oi_1
x_195_ _075_ _078_ VSS VSS VDD VDD _009_ sky130_fd_sc_hd__nor2_1
x_196_ _040_ _074_ VSS VSS VDD VDD _010_ sky130_fd_sc_hd__xnor2_1
x_197_ count5 _073_ VSS VSS VDD VDD _011_ sky130_fd_sc_hd__xnor2_1
x_198_ count4 _072_ VSS VSS VDD VDD _012_ sky130_fd_sc_hd__xnor2_1
x_199_ count3 _071_ VSS VSS VDD VDD _013_ sky130_fd_sc_hd__xnor2_1
x_200_ count2 _070_ VSS VSS VDD VDD _014_ sky130_fd_sc_hd__xor2_1
x_201_ count1 _069_ VSS VSS VDD VDD _079_ sky130_fd_sc_hd__nor2_1
x_202_ _070_ _079_ VSS VSS VDD VDD _015_ sky130_fd_sc_hd__nor2_1
x_203_ count0 holding VSS VSS VDD VDD _080_ sky130_fd_sc_hd__nor2_1
x_204_ _069_ _080_ VSS VSS VDD VDD _016_ sky130_fd_sc_hd__nor2_1
x_205_ element0 _052_ VSS VSS VDD VDD _081_ sky130_fd_sc_hd__nor2_1
x_206_ _061_ _081_ VSS VSS VDD VDD _082_ sky130_fd_sc_hd__nor2_1
x_207_ address0 _082_ VSS VSS VDD VDD _083_ sky130_fd_sc_hd__xnor2_1
x_208_ element3 _082_ is_write VSS VSS VDD VDD _084_ sky130_fd_sc_hd__o21a_1
x_209_ _056_ _083_ _084_ VSS VSS VDD VDD _085_ sky130_fd_sc_hd__o21ai_0
x_210_ D0 is_write _085_ VSS VSS VDD VDD _017_ sky130_fd_sc_hd__o21a_1
x_211_ count8 count9 count10 _075_ VSS VSS VDD VDD _086_ sky130_fd_sc_hd__nand4_1
x_212_ _042_ _086_ VSS VSS VDD VDD _087_ sky130_fd_sc_hd__nor2_1
x_213_ _042_ _043_ _044_ _086_ VSS VSS VDD VDD _088_ sky130_fd_sc_hd__nor4_1
x_214_ count14 _088_ VSS VSS VDD VDD _089_ sky130_fd_sc_hd__nand2_1
x_215_ count14 count15 count16 _088_ VSS VSS VDD VDD _090_ sky130_fd_sc_hd__and4_1
x_216_ count17 _090_ VSS VSS VDD VDD _091_ sky130_fd_sc_hd__and2_0
x_217_ count18 _091_ VSS VSS VDD VDD _092_ sky130_fd_sc_hd__nand2_1
x_218_ is_write _064_ VSS VSS VDD VDD _093_ sky130_fd_sc_hd__nand2b_1
x_219_ _068_ _093_ VSS VSS VDD VDD _094_ sky130_fd_sc_hd__nor2b_1
x_220_ count17 count18 count19 _090_ _094_ VSS VSS VDD VDD _095_ sky130_fd_sc_hd__a41oi_1
x_221_ _095_ element0 VSS VSS VDD VDD _096_ sky130_fd_sc_hd__nand2b_1
x_222_ _051_ _095_ VSS VSS VDD VDD _097_ sky130_fd_sc_hd__nor2_1
x_223_ element2 _097_ VSS VSS VDD VDD _018_ sky130_fd_sc_hd__xor2_1
x_224_ element1 _096_ VSS VSS VDD VDD _019_ sky130_fd_sc_hd__xnor2_1
x_225_ element0 _095_ VSS VSS VDD VDD _020_ sky130_fd_sc_hd__xnor2_1
x_226_ sample1 sample3 sample15 VSS VSS VDD VDD _098_ sky130_fd_sc_hd__nor3_1
x_227_ sample11 sample9 sample13 sample5 VSS VSS VDD VDD _099_ sky130_fd_sc_hd__nor4_1
x_228_ _098_ _099_ VSS VSS VDD VDD _100_ sky130_fd_sc_hd__nand2_1
x_229_ sample7 sampled_value1 _100_ VSS VSS VDD VDD _101_ sky130_fd_sc_hd__nor3_1
x_230_ sample1 sample3 sample15 VSS VSS VDD VDD _102_ sky130_fd_sc_hd__nand3_1
x_231_ sample7 sampled_value1 VSS VSS VDD VDD _103_ sky130_fd_sc_hd__nand2_1
x_232_ sample11 sample9 sample13 sample5 VSS VSS VDD VDD _104_ sky130_fd_sc_hd__nand4_1
x_233_ _102_ _103_ _104_ VSS VSS VDD VDD _105_ sky130_fd_sc_hd__nor3_1
x_234_ sample4 sample0 sample2 VSS VSS VDD VDD _106_ sky130_fd_sc_hd__nor3_1
x_235_ sample10 sample14 sample12 sampled_value0 VSS VSS VDD VDD _107_ sky130_fd_sc_hd__nor4_1
x_236_ _106_ _107_ VSS VSS VDD VDD _108_ sky130_fd_sc_hd__nand2_1
x_237_ sample8 sample6 _108_ VSS VSS VDD VDD _109_ sky130_fd_sc_hd__nor3_1
x_238_ sample4 sample0 sample2 VSS VSS VDD VDD _110_ sky130_fd_sc_hd__nand3_1
x_239_ sample10 sample14 VSS VSS VDD VDD _111_ sky130_fd_sc_hd__nand2_1
x_240_ sample12 sample8 sample6 sampled_value0 VSS VSS VDD VDD _112_ sky130_fd_sc_hd__nand4_1
x_241_ _110_ _111_ _112_ VSS VSS VDD VDD _113_ sky130_fd_sc_hd__nor3_1
x_242_ _101_ _105_ _109_ _113_ VSS VSS VDD VDD _114_ sky130_fd_sc_hd__o22ai_1
x_243_ sampled_read _114_ failed VSS VSS VDD VDD _030_ sky130_fd_sc_hd__a21o_1
x_244_ _045_ _030_ PASS VSS VSS VDD VDD _021_ sky130_fd_sc_hd__o21bai_1
x_245_ count19 _092_ VSS VSS VDD VDD _022_ sky130_fd_sc_hd__xnor2_1
x_246_ address2 _093_ VSS VSS VDD VDD _115_ sky130_fd_sc_hd__nor2_1
x_247_ element3 element2 _051_ _052_ element0 VSS VSS VDD VDD _116_ sky130_fd_sc_hd__o32a_1
x_248_ _068_ _116_ _093_ VSS VSS VDD VDD _117_ sky130_fd_sc_hd__o21a_1
x_249_ _138_ _052_ VSS VSS VDD VDD _118_ sky130_fd_sc_hd__xnor2_1
x_250_ element2 _046_ _067_ VSS VSS VDD VDD _119_ sky130_fd_sc_hd__a21oi_1
x_251_ _065_ _118_ _119_ VSS VSS VDD VDD _120_ sky130_fd_sc_hd__or3_1
x_252_ _065_ _119_ _118_ VSS VSS VDD VDD _121_ sky130_fd_sc_hd__o21ai_0
x_253_ _068_ _120_ _121_ VSS VSS VDD VDD _122_ sky130_fd_sc_hd__nand3_1
x_254_ _117_ _122_ _115_ VSS VSS VDD VDD _023_ sky130_fd_sc_hd__a21oi_1
x_255_ _065_ _067_ VSS VSS VDD VDD _123_ sky130_fd_sc_hd__nor2_1
x_256_ _052_ _123_ VSS VSS VDD VDD _124_ sky130_fd_sc_hd__xnor2_1
x_257_ _068_ _124_ VSS VSS VDD VDD _125_ sky130_fd_sc_hd__nand2_1
x_258_ address1 _093_ VSS VSS VDD VDD _126_ sky130_fd_sc_hd__nor2_1
x_259_ _117_ _125_ _126_ VSS VSS VDD VDD _024_ sky130_fd_sc_hd__a21oi_1
x_260_ address0 _066_ _117_ VSS VSS VDD VDD _127_ sky130_fd_sc_hd__o21ai_0
x_261_ address0 _093_ _127_ VSS VSS VDD VDD _025_ sky130_fd_sc_hd__o21a_1
x_262_ count18 _091_ VSS VSS VDD VDD _026_ sky130_fd_sc_hd__xor2_1
x_263_ phase _062_ VSS VSS VDD VDD _027_ sky130_fd_sc_hd__xnor2_1
x_264_ address3 _052_ VSS VSS VDD VDD _128_ sky130_fd_sc_hd__xor2_1
x_265_ _138_ _052_ _120_ VSS VSS VDD VDD _129_ sky130_fd_sc_hd__o21a_1
x_266_ _128_ _129_ _068_ VSS VSS VDD VDD _130_ sky130_fd_sc_hd__a21boi_0
x_267_ _128_ _129_ _130_ VSS VSS VDD VDD _131_ sky130_fd_sc_hd__o21ai_0
x_268_ address3 _093_ VSS VSS VDD VDD _132_ sky130_fd_sc_hd__nor2_1
x_269_ _117_ _131_ _132_ VSS VSS VDD VDD _028_ sky130_fd_sc_hd__a21oi_1
x_270_ element2 _097_ element3 VSS VSS VDD VDD _029_ sky130_fd_sc_hd__a21o_1
x_271_ count17 _090_ VSS VSS VDD VDD _031_ sky130_fd_sc_hd__xor2_1
x_272_ count14 count15 _088_ count16 VSS VSS VDD VDD _133_ sky130_fd_sc_hd__a31oi_1
x_273_ _090_ _133_ VSS VSS VDD VDD _032_ sky130_fd_sc_hd__nor2_1
x_274_ count15 _089_ VSS VSS VDD VDD _033_ sky130_fd_sc_hd__xnor2_1
x_275_ count14 _088_ VSS VSS VDD VDD _034_ sky130_fd_sc_hd__xor2_1
x_276_ count12 _087_ count13 VSS VSS VDD VDD _134_ sky130_fd_sc_hd__a21oi_1
x_277_ _088_ _134_ VSS VSS VDD VDD _035_ sky130_fd_sc_hd__nor2_1
x_278_ _043_ _087_ VSS VSS VDD VDD _036_ sky130_fd_sc_hd__xnor2_1
x_279_ count11 _086_ VSS VSS VDD VDD _037_ sky130_fd_sc_hd__xnor2_1
x_280_ count10 _076_ VSS VSS VDD VDD _038_ sky130_fd_sc_hd__xor2_1
x_281_ _056_ _083_ VSS VSS VDD VDD _135_ sky130_fd_sc_hd__nand2b_1
x_282_ D11 is_write VSS VSS VDD VDD _136_ sky130_fd_sc_hd__nor2_1
x_283_ _084_ _135_ _136_ VSS VSS VDD VDD _039_ sky130_fd_sc_hd__a21oi_1
x_349_ VSS VSS VDD VDD _140_ _349__lo sky130_fd_sc_hd__conb_1
x_350_ D11 VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
x_351_ D0 VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
x_352_ D11 VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
x_353_ D0 VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
x_354_ D11 VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
x_355_ D0 VSS VSS VDD VDD D6 sky130_fd_sc_hd__buf_2
x_356_ D11 VSS VSS VDD VDD D7 sky130_fd_sc_hd__buf_2
x_357_ D0 VSS VSS VDD VDD D8 sky130_fd_sc_hd__buf_2
x_358_ D11 VSS VSS VDD VDD D9 sky130_fd_sc_hd__buf_2
x_359_ D0 VSS VSS VDD VDD D10 sky130_fd_sc_hd__buf_2
x_360_ D0 VSS VSS VDD VDD D12 sky130_fd_sc_hd__buf_2
x_361_ D11 VSS VSS VDD VDD D13 sky130_fd_sc_hd__buf_2
x_362_ D0 VSS VSS VDD VDD D14 sky130_fd_sc_hd__buf_2
x_363_ D11 VSS VSS VDD VDD D15 sky130_fd_sc_hd__buf_2
xreg_A0 CLK _001_ reset_n VSS VSS VDD VDD A0 sky130_fd_sc_hd__dfrtn_1
xreg_A1 CLK _002_ reset_n VSS VSS VDD VDD A1 sky130_fd_sc_hd__dfrtn_1
xreg_A2 CLK _003_ reset_n VSS VSS VDD VDD A2 sky130_fd_sc_hd__dfrtn_1
xreg_A3 CLK _004_ reset_n VSS VSS VDD VDD A3 sky130_fd_sc_hd__dfrtn_1
xreg_address0 CLK _025_ reset_n VSS VSS VDD VDD address0 sky130_fd_sc_hd__dfrtn_1
xreg_address1 CLK _024_ reset_n VSS VSS VDD VDD address1 sky130_fd_sc_hd__dfrtn_1
xreg_address2 CLK _023_ reset_n VSS VSS VDD VDD address2 sky130_fd_sc_hd__dfrtn_1
xreg_address3 CLK _028_ reset_n VSS VSS VDD VDD address3 sky130_fd_sc_hd__dfrtn_1
xreg_count0 CLK _016_ reset_n VSS VSS VDD VDD count0 sky130_fd_sc_hd__dfrtn_1
xreg_count1 CLK _015_ reset_n VSS VSS VDD VDD count1 sky130_fd_sc_hd__dfrtn_1
xreg_count2 CLK _014_ reset_n VSS VSS VDD VDD count2 sky130_fd_sc_hd__dfrtn_1
xreg_count3 CLK _013_ reset_n VSS VSS VDD VDD count3 sky130_fd_sc_hd__dfrtn_1
xreg_count4 CLK _012_ reset_n VSS VSS VDD VDD count4 sky130_fd_sc_hd__dfrtn_1
xreg_count5 CLK _011_ reset_n VSS VSS VDD VDD count5 sky130_fd_sc_hd__dfrtn_1
xreg_count6 CLK _010_ reset_n VSS VSS VDD VDD count6 sky130_fd_sc_hd__dfrtn_1
xreg_count7 CLK _009_ reset_n VSS VSS VDD VDD count7 sky130_fd_sc_hd__dfrtn_1
xreg_count8 CLK _008_ reset_n VSS VSS VDD VDD count8 sky130_fd_sc_hd__dfrtn_1
xreg_count9 CLK _007_ reset_n VSS VSS VDD VDD count9 sky130_fd_sc_hd__dfrtn_1
xreg_count10 CLK _038_ reset_n VSS VSS VDD VDD count10 sky130_fd_sc_hd__dfrtn_1
xreg_count11 CLK _037_ reset_n VSS VSS VDD VDD count11 sky130_fd_sc_hd__dfrtn_1
xreg_count12 CLK _036_ reset_n VSS VSS VDD VDD count12 sky130_fd_sc_hd__dfrtn_1
xreg_count13 CLK _035_ reset_n VSS VSS VDD VDD count13 sky130_fd_sc_hd__dfrtn_1
xreg_count14 CLK _034_ reset_n VSS VSS VDD VDD count14 sky130_fd_sc_hd__dfrtn_1
xreg_count15 CLK _033_ reset_n VSS VSS VDD VDD count15 sky130_fd_sc_hd__dfrtn_1
xreg_count16 CLK _032_ reset_n VSS VSS VDD VDD count16 sky130_fd_sc_hd__dfrtn_1
xreg_count17 CLK _031_ reset_n VSS VSS VDD VDD count17 sky130_fd_sc_hd__dfrtn_1
xreg_count18 CLK _026_ reset_n VSS VSS VDD VDD count18 sky130_fd_sc_hd__dfrtn_1
xreg_count19 CLK _022_ reset_n VSS VSS VDD VDD count19 sky130_fd_sc_hd__dfrtn_1
xreg_D0 CLK _017_ reset_n VSS VSS VDD VDD D0 sky130_fd_sc_hd__dfrtn_1
xreg_D11 CLK _039_ reset_n VSS VSS VDD VDD D11 sky130_fd_sc_hd__dfrtn_1
xreg_element0 CLK _020_ reset_n VSS VSS VDD VDD element0 sky130_fd_sc_hd__dfrtn_1
xreg_element1 CLK _019_ reset_n VSS VSS VDD VDD element1 sky130_fd_sc_hd__dfrtn_1
xreg_element2 CLK _018_ reset_n VSS VSS VDD VDD element2 sky130_fd_sc_hd__dfrtn_1
xreg_element3 CLK _029_ reset_n VSS VSS VDD VDD element3 sky130_fd_sc_hd__dfrtn_1
xreg_failed CLK _030_ reset_n VSS VSS VDD VDD failed sky130_fd_sc_hd__dfrtn_1
xreg_HOLD CLK holding reset_n VSS VSS VDD VDD HOLD sky130_fd_sc_hd__dfrtn_1
xreg_launched_last CLK _000_ reset_n VSS VSS VDD VDD launched_last sky130_fd_sc_hd__dfrtn_1
xreg_launched_read CLK is_read reset_n VSS VSS VDD VDD launched_read sky130_fd_sc_hd__dfrtn_1
xreg_launched_value0 CLK _005_ reset_n VSS VSS VDD VDD launched_value0 sky130_fd_sc_hd__dfrtn_1
xreg_launched_value1 CLK _006_ reset_n VSS VSS VDD VDD launched_value1 sky130_fd_sc_hd__dfrtn_1
xreg_PASS CLK _021_ reset_n VSS VSS VDD VDD PASS sky130_fd_sc_hd__dfrtn_1
xreg_phase CLK _027_ reset_n VSS VSS VDD VDD phase sky130_fd_sc_hd__dfrtn_1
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
xreg_sampled_value0 CLK launched_value0 reset_n VSS VSS VDD VDD sampled_value0 sky130_fd_sc_hd__dfrtn_1
xreg_sampled_value1 CLK launched_value1 reset_n VSS VSS VDD VDD sampled_value1 sky130_fd_sc_hd__dfrtn_1
xreg_sync0 CLK _140_ TEST VSS VSS VDD VDD sync0 sky130_fd_sc_hd__dfrtn_1
xreg_WE CLK is_write reset_n VSS VSS VDD VDD WE sky130_fd_sc_hd__dfrtn_1
.ends hb_bist
