* residue window bench input staircase, written by model/residue_levels.py; do not edit
vstep_p sp 0 pwl(
+ 0.000000e+00 0.900000
+ 1.605000e-08 0.900000
+ 1.615000e-08 0.900000
+ 2.405000e-08 0.900000
+ 2.415000e-08 0.900000
+ 3.205000e-08 0.900000
+ 3.215000e-08 0.900000
+ 4.005000e-08 0.900000
+ 4.015000e-08 0.830000
+ 4.805000e-08 0.830000
+ 4.815000e-08 0.830125
+ 5.605000e-08 0.830125
+ 5.615000e-08 0.830250
+ 6.405000e-08 0.830250
+ 6.415000e-08 0.830375
+ 7.205000e-08 0.830375
+ 7.215000e-08 0.830500
+ 8.005000e-08 0.830500
+ 8.015000e-08 0.830625
+ 8.805000e-08 0.830625
+ 8.815000e-08 0.830750
+ 9.605000e-08 0.830750
+ 9.615000e-08 0.830875
+ 1.040500e-07 0.830875
+ 1.041500e-07 0.831000
+ 1.120500e-07 0.831000
+ 1.121500e-07 0.831125
+ 1.200500e-07 0.831125
+ 1.201500e-07 0.831250
+ 1.280500e-07 0.831250
+ 1.281500e-07 0.831375
+ 1.360500e-07 0.831375
+ 1.361500e-07 0.831500
+ 1.440500e-07 0.831500
+ 1.441500e-07 0.831625
+ 1.520500e-07 0.831625
+ 1.521500e-07 0.831750
+ 1.600500e-07 0.831750
+ 1.601500e-07 0.831875
+ 1.680500e-07 0.831875
+ 1.681500e-07 0.832000
+ 1.760500e-07 0.832000
+ 1.761500e-07 0.832125
+ 1.840500e-07 0.832125
+ 1.841500e-07 0.832250
+ 1.920500e-07 0.832250
+ 1.921500e-07 0.832375
+ 2.000500e-07 0.832375
+ 2.001500e-07 0.832500
+ 2.080500e-07 0.832500
+ 2.081500e-07 0.832625
+ 2.160500e-07 0.832625
+ 2.161500e-07 0.832750
+ 2.240500e-07 0.832750
+ 2.241500e-07 0.832875
+ 2.320500e-07 0.832875
+ 2.321500e-07 0.833000
+ 2.400500e-07 0.833000
+ 2.401500e-07 0.833125
+ 2.480500e-07 0.833125
+ 2.481500e-07 0.833250
+ 2.560500e-07 0.833250
+ 2.561500e-07 0.833375
+ 2.640500e-07 0.833375
+ 2.641500e-07 0.833500
+ 2.720500e-07 0.833500
+ 2.721500e-07 0.833625
+ 2.800500e-07 0.833625
+ 2.801500e-07 0.833750
+ 2.880500e-07 0.833750
+ 2.881500e-07 0.833875
+ 2.960500e-07 0.833875
+ 2.961500e-07 0.834000
+ 3.040500e-07 0.834000
+ 3.041500e-07 0.834125
+ 3.120500e-07 0.834125
+ 3.121500e-07 0.834250
+ 3.200500e-07 0.834250
+ 3.201500e-07 0.834375
+ 3.280500e-07 0.834375
+ 3.281500e-07 0.834500
+ 3.360500e-07 0.834500
+ 3.361500e-07 0.834625
+ 3.440500e-07 0.834625
+ 3.441500e-07 0.834750
+ 3.520500e-07 0.834750
+ 3.521500e-07 0.834875
+ 3.600500e-07 0.834875
+ 3.601500e-07 0.835000
+ 3.680500e-07 0.835000
+ 3.681500e-07 0.835125
+ 3.760500e-07 0.835125
+ 3.761500e-07 0.835250
+ 3.840500e-07 0.835250
+ 3.841500e-07 0.835375
+ 3.920500e-07 0.835375
+ 3.921500e-07 0.835500
+ 4.000500e-07 0.835500
+ 4.001500e-07 0.835625
+ 4.080500e-07 0.835625
+ 4.081500e-07 0.835750
+ 4.160500e-07 0.835750
+ 4.161500e-07 0.835875
+ 4.240500e-07 0.835875
+ 4.241500e-07 0.836000
+ 4.320500e-07 0.836000
+ 4.321500e-07 0.836125
+ 4.400500e-07 0.836125
+ 4.401500e-07 0.836250
+ 4.480500e-07 0.836250
+ 4.481500e-07 0.836375
+ 4.560500e-07 0.836375
+ 4.561500e-07 0.836500
+ 4.640500e-07 0.836500
+ 4.641500e-07 0.836625
+ 4.720500e-07 0.836625
+ 4.721500e-07 0.836750
+ 4.800500e-07 0.836750
+ 4.801500e-07 0.836875
+ 4.880500e-07 0.836875
+ 4.881500e-07 0.837000
+ 4.960500e-07 0.837000
+ 4.961500e-07 0.837125
+ 5.040500e-07 0.837125
+ 5.041500e-07 0.837250
+ 5.120500e-07 0.837250
+ 5.121500e-07 0.837375
+ 5.200500e-07 0.837375
+ 5.201500e-07 0.837500
+ 5.280500e-07 0.837500
+ 5.281500e-07 0.837625
+ 5.360500e-07 0.837625
+ 5.361500e-07 0.837750
+ 5.440500e-07 0.837750
+ 5.441500e-07 0.837875
+ 5.520500e-07 0.837875
+ 5.521500e-07 0.838000
+ 5.600500e-07 0.838000
+ 5.601500e-07 0.838125
+ 5.680500e-07 0.838125
+ 5.681500e-07 0.838250
+ 5.760500e-07 0.838250
+ 5.761500e-07 0.838375
+ 5.840500e-07 0.838375
+ 5.841500e-07 0.838500
+ 5.920500e-07 0.838500
+ 5.921500e-07 0.838625
+ 6.000500e-07 0.838625
+ 6.001500e-07 0.838750
+ 6.080500e-07 0.838750
+ 6.081500e-07 0.838875
+ 6.160500e-07 0.838875
+ 6.161500e-07 0.839000
+ 6.240500e-07 0.839000
+ 6.241500e-07 0.839125
+ 6.320500e-07 0.839125
+ 6.321500e-07 0.839250
+ 6.400500e-07 0.839250
+ 6.401500e-07 0.839375
+ 6.480500e-07 0.839375
+ 6.481500e-07 0.839500
+ 6.560500e-07 0.839500
+ 6.561500e-07 0.839625
+ 6.640500e-07 0.839625
+ 6.641500e-07 0.839750
+ 6.720500e-07 0.839750
+ 6.721500e-07 0.839875
+ 6.800500e-07 0.839875
+ 6.801500e-07 0.840000
+ 6.880500e-07 0.840000
+ 6.881500e-07 0.840125
+ 6.960500e-07 0.840125
+ 6.961500e-07 0.840250
+ 7.040500e-07 0.840250
+ 7.041500e-07 0.840375
+ 7.120500e-07 0.840375
+ 7.121500e-07 0.840500
+ 7.200500e-07 0.840500
+ 7.201500e-07 0.840625
+ 7.280500e-07 0.840625
+ 7.281500e-07 0.840750
+ 7.360500e-07 0.840750
+ 7.361500e-07 0.840875
+ 7.440500e-07 0.840875
+ 7.441500e-07 0.841000
+ 7.520500e-07 0.841000
+ 7.521500e-07 0.841125
+ 7.600500e-07 0.841125
+ 7.601500e-07 0.841250
+ 7.680500e-07 0.841250
+ 7.681500e-07 0.841375
+ 7.760500e-07 0.841375
+ 7.761500e-07 0.841500
+ 7.840500e-07 0.841500
+ 7.841500e-07 0.841625
+ 7.920500e-07 0.841625
+ 7.921500e-07 0.841750
+ 8.000500e-07 0.841750
+ 8.001500e-07 0.841875
+ 8.080500e-07 0.841875
+ 8.081500e-07 0.842000
+ 8.160500e-07 0.842000
+ 8.161500e-07 0.958000
+ 8.240500e-07 0.958000
+ 8.241500e-07 0.958125
+ 8.320500e-07 0.958125
+ 8.321500e-07 0.958250
+ 8.400500e-07 0.958250
+ 8.401500e-07 0.958375
+ 8.480500e-07 0.958375
+ 8.481500e-07 0.958500
+ 8.560500e-07 0.958500
+ 8.561500e-07 0.958625
+ 8.640500e-07 0.958625
+ 8.641500e-07 0.958750
+ 8.720500e-07 0.958750
+ 8.721500e-07 0.958875
+ 8.800500e-07 0.958875
+ 8.801500e-07 0.959000
+ 8.880500e-07 0.959000
+ 8.881500e-07 0.959125
+ 8.960500e-07 0.959125
+ 8.961500e-07 0.959250
+ 9.040500e-07 0.959250
+ 9.041500e-07 0.959375
+ 9.120500e-07 0.959375
+ 9.121500e-07 0.959500
+ 9.200500e-07 0.959500
+ 9.201500e-07 0.959625
+ 9.280500e-07 0.959625
+ 9.281500e-07 0.959750
+ 9.360500e-07 0.959750
+ 9.361500e-07 0.959875
+ 9.440500e-07 0.959875
+ 9.441500e-07 0.960000
+ 9.520500e-07 0.960000
+ 9.521500e-07 0.960125
+ 9.600500e-07 0.960125
+ 9.601500e-07 0.960250
+ 9.680500e-07 0.960250
+ 9.681500e-07 0.960375
+ 9.760500e-07 0.960375
+ 9.761500e-07 0.960500
+ 9.840500e-07 0.960500
+ 9.841500e-07 0.960625
+ 9.920500e-07 0.960625
+ 9.921500e-07 0.960750
+ 1.000050e-06 0.960750
+ 1.000150e-06 0.960875
+ 1.008050e-06 0.960875
+ 1.008150e-06 0.961000
+ 1.016050e-06 0.961000
+ 1.016150e-06 0.961125
+ 1.024050e-06 0.961125
+ 1.024150e-06 0.961250
+ 1.032050e-06 0.961250
+ 1.032150e-06 0.961375
+ 1.040050e-06 0.961375
+ 1.040150e-06 0.961500
+ 1.048050e-06 0.961500
+ 1.048150e-06 0.961625
+ 1.056050e-06 0.961625
+ 1.056150e-06 0.961750
+ 1.064050e-06 0.961750
+ 1.064150e-06 0.961875
+ 1.072050e-06 0.961875
+ 1.072150e-06 0.962000
+ 1.080050e-06 0.962000
+ 1.080150e-06 0.962125
+ 1.088050e-06 0.962125
+ 1.088150e-06 0.962250
+ 1.096050e-06 0.962250
+ 1.096150e-06 0.962375
+ 1.104050e-06 0.962375
+ 1.104150e-06 0.962500
+ 1.112050e-06 0.962500
+ 1.112150e-06 0.962625
+ 1.120050e-06 0.962625
+ 1.120150e-06 0.962750
+ 1.128050e-06 0.962750
+ 1.128150e-06 0.962875
+ 1.136050e-06 0.962875
+ 1.136150e-06 0.963000
+ 1.144050e-06 0.963000
+ 1.144150e-06 0.963125
+ 1.152050e-06 0.963125
+ 1.152150e-06 0.963250
+ 1.160050e-06 0.963250
+ 1.160150e-06 0.963375
+ 1.168050e-06 0.963375
+ 1.168150e-06 0.963500
+ 1.176050e-06 0.963500
+ 1.176150e-06 0.963625
+ 1.184050e-06 0.963625
+ 1.184150e-06 0.963750
+ 1.192050e-06 0.963750
+ 1.192150e-06 0.963875
+ 1.200050e-06 0.963875
+ 1.200150e-06 0.964000
+ 1.208050e-06 0.964000
+ 1.208150e-06 0.964125
+ 1.216050e-06 0.964125
+ 1.216150e-06 0.964250
+ 1.224050e-06 0.964250
+ 1.224150e-06 0.964375
+ 1.232050e-06 0.964375
+ 1.232150e-06 0.964500
+ 1.240050e-06 0.964500
+ 1.240150e-06 0.964625
+ 1.248050e-06 0.964625
+ 1.248150e-06 0.964750
+ 1.256050e-06 0.964750
+ 1.256150e-06 0.964875
+ 1.264050e-06 0.964875
+ 1.264150e-06 0.965000
+ 1.272050e-06 0.965000
+ 1.272150e-06 0.965125
+ 1.280050e-06 0.965125
+ 1.280150e-06 0.965250
+ 1.288050e-06 0.965250
+ 1.288150e-06 0.965375
+ 1.296050e-06 0.965375
+ 1.296150e-06 0.965500
+ 1.304050e-06 0.965500
+ 1.304150e-06 0.965625
+ 1.312050e-06 0.965625
+ 1.312150e-06 0.965750
+ 1.320050e-06 0.965750
+ 1.320150e-06 0.965875
+ 1.328050e-06 0.965875
+ 1.328150e-06 0.966000
+ 1.336050e-06 0.966000
+ 1.336150e-06 0.966125
+ 1.344050e-06 0.966125
+ 1.344150e-06 0.966250
+ 1.352050e-06 0.966250
+ 1.352150e-06 0.966375
+ 1.360050e-06 0.966375
+ 1.360150e-06 0.966500
+ 1.368050e-06 0.966500
+ 1.368150e-06 0.966625
+ 1.376050e-06 0.966625
+ 1.376150e-06 0.966750
+ 1.384050e-06 0.966750
+ 1.384150e-06 0.966875
+ 1.392050e-06 0.966875
+ 1.392150e-06 0.967000
+ 1.400050e-06 0.967000
+ 1.400150e-06 0.967125
+ 1.408050e-06 0.967125
+ 1.408150e-06 0.967250
+ 1.416050e-06 0.967250
+ 1.416150e-06 0.967375
+ 1.424050e-06 0.967375
+ 1.424150e-06 0.967500
+ 1.432050e-06 0.967500
+ 1.432150e-06 0.967625
+ 1.440050e-06 0.967625
+ 1.440150e-06 0.967750
+ 1.448050e-06 0.967750
+ 1.448150e-06 0.967875
+ 1.456050e-06 0.967875
+ 1.456150e-06 0.968000
+ 1.464050e-06 0.968000
+ 1.464150e-06 0.968125
+ 1.472050e-06 0.968125
+ 1.472150e-06 0.968250
+ 1.480050e-06 0.968250
+ 1.480150e-06 0.968375
+ 1.488050e-06 0.968375
+ 1.488150e-06 0.968500
+ 1.496050e-06 0.968500
+ 1.496150e-06 0.968625
+ 1.504050e-06 0.968625
+ 1.504150e-06 0.968750
+ 1.512050e-06 0.968750
+ 1.512150e-06 0.968875
+ 1.520050e-06 0.968875
+ 1.520150e-06 0.969000
+ 1.528050e-06 0.969000
+ 1.528150e-06 0.969125
+ 1.536050e-06 0.969125
+ 1.536150e-06 0.969250
+ 1.544050e-06 0.969250
+ 1.544150e-06 0.969375
+ 1.552050e-06 0.969375
+ 1.552150e-06 0.969500
+ 1.560050e-06 0.969500
+ 1.560150e-06 0.969625
+ 1.568050e-06 0.969625
+ 1.568150e-06 0.969750
+ 1.576050e-06 0.969750
+ 1.576150e-06 0.969875
+ 1.584050e-06 0.969875
+ 1.584150e-06 0.970000
+ 1.592050e-06 0.970000
+ 1.592150e-06 0.900000
+ )
vstep_n sn 0 pwl(
+ 0.000000e+00 0.900000
+ 1.605000e-08 0.900000
+ 1.615000e-08 0.900000
+ 2.405000e-08 0.900000
+ 2.415000e-08 0.900000
+ 3.205000e-08 0.900000
+ 3.215000e-08 0.900000
+ 4.005000e-08 0.900000
+ 4.015000e-08 0.970000
+ 4.805000e-08 0.970000
+ 4.815000e-08 0.969875
+ 5.605000e-08 0.969875
+ 5.615000e-08 0.969750
+ 6.405000e-08 0.969750
+ 6.415000e-08 0.969625
+ 7.205000e-08 0.969625
+ 7.215000e-08 0.969500
+ 8.005000e-08 0.969500
+ 8.015000e-08 0.969375
+ 8.805000e-08 0.969375
+ 8.815000e-08 0.969250
+ 9.605000e-08 0.969250
+ 9.615000e-08 0.969125
+ 1.040500e-07 0.969125
+ 1.041500e-07 0.969000
+ 1.120500e-07 0.969000
+ 1.121500e-07 0.968875
+ 1.200500e-07 0.968875
+ 1.201500e-07 0.968750
+ 1.280500e-07 0.968750
+ 1.281500e-07 0.968625
+ 1.360500e-07 0.968625
+ 1.361500e-07 0.968500
+ 1.440500e-07 0.968500
+ 1.441500e-07 0.968375
+ 1.520500e-07 0.968375
+ 1.521500e-07 0.968250
+ 1.600500e-07 0.968250
+ 1.601500e-07 0.968125
+ 1.680500e-07 0.968125
+ 1.681500e-07 0.968000
+ 1.760500e-07 0.968000
+ 1.761500e-07 0.967875
+ 1.840500e-07 0.967875
+ 1.841500e-07 0.967750
+ 1.920500e-07 0.967750
+ 1.921500e-07 0.967625
+ 2.000500e-07 0.967625
+ 2.001500e-07 0.967500
+ 2.080500e-07 0.967500
+ 2.081500e-07 0.967375
+ 2.160500e-07 0.967375
+ 2.161500e-07 0.967250
+ 2.240500e-07 0.967250
+ 2.241500e-07 0.967125
+ 2.320500e-07 0.967125
+ 2.321500e-07 0.967000
+ 2.400500e-07 0.967000
+ 2.401500e-07 0.966875
+ 2.480500e-07 0.966875
+ 2.481500e-07 0.966750
+ 2.560500e-07 0.966750
+ 2.561500e-07 0.966625
+ 2.640500e-07 0.966625
+ 2.641500e-07 0.966500
+ 2.720500e-07 0.966500
+ 2.721500e-07 0.966375
+ 2.800500e-07 0.966375
+ 2.801500e-07 0.966250
+ 2.880500e-07 0.966250
+ 2.881500e-07 0.966125
+ 2.960500e-07 0.966125
+ 2.961500e-07 0.966000
+ 3.040500e-07 0.966000
+ 3.041500e-07 0.965875
+ 3.120500e-07 0.965875
+ 3.121500e-07 0.965750
+ 3.200500e-07 0.965750
+ 3.201500e-07 0.965625
+ 3.280500e-07 0.965625
+ 3.281500e-07 0.965500
+ 3.360500e-07 0.965500
+ 3.361500e-07 0.965375
+ 3.440500e-07 0.965375
+ 3.441500e-07 0.965250
+ 3.520500e-07 0.965250
+ 3.521500e-07 0.965125
+ 3.600500e-07 0.965125
+ 3.601500e-07 0.965000
+ 3.680500e-07 0.965000
+ 3.681500e-07 0.964875
+ 3.760500e-07 0.964875
+ 3.761500e-07 0.964750
+ 3.840500e-07 0.964750
+ 3.841500e-07 0.964625
+ 3.920500e-07 0.964625
+ 3.921500e-07 0.964500
+ 4.000500e-07 0.964500
+ 4.001500e-07 0.964375
+ 4.080500e-07 0.964375
+ 4.081500e-07 0.964250
+ 4.160500e-07 0.964250
+ 4.161500e-07 0.964125
+ 4.240500e-07 0.964125
+ 4.241500e-07 0.964000
+ 4.320500e-07 0.964000
+ 4.321500e-07 0.963875
+ 4.400500e-07 0.963875
+ 4.401500e-07 0.963750
+ 4.480500e-07 0.963750
+ 4.481500e-07 0.963625
+ 4.560500e-07 0.963625
+ 4.561500e-07 0.963500
+ 4.640500e-07 0.963500
+ 4.641500e-07 0.963375
+ 4.720500e-07 0.963375
+ 4.721500e-07 0.963250
+ 4.800500e-07 0.963250
+ 4.801500e-07 0.963125
+ 4.880500e-07 0.963125
+ 4.881500e-07 0.963000
+ 4.960500e-07 0.963000
+ 4.961500e-07 0.962875
+ 5.040500e-07 0.962875
+ 5.041500e-07 0.962750
+ 5.120500e-07 0.962750
+ 5.121500e-07 0.962625
+ 5.200500e-07 0.962625
+ 5.201500e-07 0.962500
+ 5.280500e-07 0.962500
+ 5.281500e-07 0.962375
+ 5.360500e-07 0.962375
+ 5.361500e-07 0.962250
+ 5.440500e-07 0.962250
+ 5.441500e-07 0.962125
+ 5.520500e-07 0.962125
+ 5.521500e-07 0.962000
+ 5.600500e-07 0.962000
+ 5.601500e-07 0.961875
+ 5.680500e-07 0.961875
+ 5.681500e-07 0.961750
+ 5.760500e-07 0.961750
+ 5.761500e-07 0.961625
+ 5.840500e-07 0.961625
+ 5.841500e-07 0.961500
+ 5.920500e-07 0.961500
+ 5.921500e-07 0.961375
+ 6.000500e-07 0.961375
+ 6.001500e-07 0.961250
+ 6.080500e-07 0.961250
+ 6.081500e-07 0.961125
+ 6.160500e-07 0.961125
+ 6.161500e-07 0.961000
+ 6.240500e-07 0.961000
+ 6.241500e-07 0.960875
+ 6.320500e-07 0.960875
+ 6.321500e-07 0.960750
+ 6.400500e-07 0.960750
+ 6.401500e-07 0.960625
+ 6.480500e-07 0.960625
+ 6.481500e-07 0.960500
+ 6.560500e-07 0.960500
+ 6.561500e-07 0.960375
+ 6.640500e-07 0.960375
+ 6.641500e-07 0.960250
+ 6.720500e-07 0.960250
+ 6.721500e-07 0.960125
+ 6.800500e-07 0.960125
+ 6.801500e-07 0.960000
+ 6.880500e-07 0.960000
+ 6.881500e-07 0.959875
+ 6.960500e-07 0.959875
+ 6.961500e-07 0.959750
+ 7.040500e-07 0.959750
+ 7.041500e-07 0.959625
+ 7.120500e-07 0.959625
+ 7.121500e-07 0.959500
+ 7.200500e-07 0.959500
+ 7.201500e-07 0.959375
+ 7.280500e-07 0.959375
+ 7.281500e-07 0.959250
+ 7.360500e-07 0.959250
+ 7.361500e-07 0.959125
+ 7.440500e-07 0.959125
+ 7.441500e-07 0.959000
+ 7.520500e-07 0.959000
+ 7.521500e-07 0.958875
+ 7.600500e-07 0.958875
+ 7.601500e-07 0.958750
+ 7.680500e-07 0.958750
+ 7.681500e-07 0.958625
+ 7.760500e-07 0.958625
+ 7.761500e-07 0.958500
+ 7.840500e-07 0.958500
+ 7.841500e-07 0.958375
+ 7.920500e-07 0.958375
+ 7.921500e-07 0.958250
+ 8.000500e-07 0.958250
+ 8.001500e-07 0.958125
+ 8.080500e-07 0.958125
+ 8.081500e-07 0.958000
+ 8.160500e-07 0.958000
+ 8.161500e-07 0.842000
+ 8.240500e-07 0.842000
+ 8.241500e-07 0.841875
+ 8.320500e-07 0.841875
+ 8.321500e-07 0.841750
+ 8.400500e-07 0.841750
+ 8.401500e-07 0.841625
+ 8.480500e-07 0.841625
+ 8.481500e-07 0.841500
+ 8.560500e-07 0.841500
+ 8.561500e-07 0.841375
+ 8.640500e-07 0.841375
+ 8.641500e-07 0.841250
+ 8.720500e-07 0.841250
+ 8.721500e-07 0.841125
+ 8.800500e-07 0.841125
+ 8.801500e-07 0.841000
+ 8.880500e-07 0.841000
+ 8.881500e-07 0.840875
+ 8.960500e-07 0.840875
+ 8.961500e-07 0.840750
+ 9.040500e-07 0.840750
+ 9.041500e-07 0.840625
+ 9.120500e-07 0.840625
+ 9.121500e-07 0.840500
+ 9.200500e-07 0.840500
+ 9.201500e-07 0.840375
+ 9.280500e-07 0.840375
+ 9.281500e-07 0.840250
+ 9.360500e-07 0.840250
+ 9.361500e-07 0.840125
+ 9.440500e-07 0.840125
+ 9.441500e-07 0.840000
+ 9.520500e-07 0.840000
+ 9.521500e-07 0.839875
+ 9.600500e-07 0.839875
+ 9.601500e-07 0.839750
+ 9.680500e-07 0.839750
+ 9.681500e-07 0.839625
+ 9.760500e-07 0.839625
+ 9.761500e-07 0.839500
+ 9.840500e-07 0.839500
+ 9.841500e-07 0.839375
+ 9.920500e-07 0.839375
+ 9.921500e-07 0.839250
+ 1.000050e-06 0.839250
+ 1.000150e-06 0.839125
+ 1.008050e-06 0.839125
+ 1.008150e-06 0.839000
+ 1.016050e-06 0.839000
+ 1.016150e-06 0.838875
+ 1.024050e-06 0.838875
+ 1.024150e-06 0.838750
+ 1.032050e-06 0.838750
+ 1.032150e-06 0.838625
+ 1.040050e-06 0.838625
+ 1.040150e-06 0.838500
+ 1.048050e-06 0.838500
+ 1.048150e-06 0.838375
+ 1.056050e-06 0.838375
+ 1.056150e-06 0.838250
+ 1.064050e-06 0.838250
+ 1.064150e-06 0.838125
+ 1.072050e-06 0.838125
+ 1.072150e-06 0.838000
+ 1.080050e-06 0.838000
+ 1.080150e-06 0.837875
+ 1.088050e-06 0.837875
+ 1.088150e-06 0.837750
+ 1.096050e-06 0.837750
+ 1.096150e-06 0.837625
+ 1.104050e-06 0.837625
+ 1.104150e-06 0.837500
+ 1.112050e-06 0.837500
+ 1.112150e-06 0.837375
+ 1.120050e-06 0.837375
+ 1.120150e-06 0.837250
+ 1.128050e-06 0.837250
+ 1.128150e-06 0.837125
+ 1.136050e-06 0.837125
+ 1.136150e-06 0.837000
+ 1.144050e-06 0.837000
+ 1.144150e-06 0.836875
+ 1.152050e-06 0.836875
+ 1.152150e-06 0.836750
+ 1.160050e-06 0.836750
+ 1.160150e-06 0.836625
+ 1.168050e-06 0.836625
+ 1.168150e-06 0.836500
+ 1.176050e-06 0.836500
+ 1.176150e-06 0.836375
+ 1.184050e-06 0.836375
+ 1.184150e-06 0.836250
+ 1.192050e-06 0.836250
+ 1.192150e-06 0.836125
+ 1.200050e-06 0.836125
+ 1.200150e-06 0.836000
+ 1.208050e-06 0.836000
+ 1.208150e-06 0.835875
+ 1.216050e-06 0.835875
+ 1.216150e-06 0.835750
+ 1.224050e-06 0.835750
+ 1.224150e-06 0.835625
+ 1.232050e-06 0.835625
+ 1.232150e-06 0.835500
+ 1.240050e-06 0.835500
+ 1.240150e-06 0.835375
+ 1.248050e-06 0.835375
+ 1.248150e-06 0.835250
+ 1.256050e-06 0.835250
+ 1.256150e-06 0.835125
+ 1.264050e-06 0.835125
+ 1.264150e-06 0.835000
+ 1.272050e-06 0.835000
+ 1.272150e-06 0.834875
+ 1.280050e-06 0.834875
+ 1.280150e-06 0.834750
+ 1.288050e-06 0.834750
+ 1.288150e-06 0.834625
+ 1.296050e-06 0.834625
+ 1.296150e-06 0.834500
+ 1.304050e-06 0.834500
+ 1.304150e-06 0.834375
+ 1.312050e-06 0.834375
+ 1.312150e-06 0.834250
+ 1.320050e-06 0.834250
+ 1.320150e-06 0.834125
+ 1.328050e-06 0.834125
+ 1.328150e-06 0.834000
+ 1.336050e-06 0.834000
+ 1.336150e-06 0.833875
+ 1.344050e-06 0.833875
+ 1.344150e-06 0.833750
+ 1.352050e-06 0.833750
+ 1.352150e-06 0.833625
+ 1.360050e-06 0.833625
+ 1.360150e-06 0.833500
+ 1.368050e-06 0.833500
+ 1.368150e-06 0.833375
+ 1.376050e-06 0.833375
+ 1.376150e-06 0.833250
+ 1.384050e-06 0.833250
+ 1.384150e-06 0.833125
+ 1.392050e-06 0.833125
+ 1.392150e-06 0.833000
+ 1.400050e-06 0.833000
+ 1.400150e-06 0.832875
+ 1.408050e-06 0.832875
+ 1.408150e-06 0.832750
+ 1.416050e-06 0.832750
+ 1.416150e-06 0.832625
+ 1.424050e-06 0.832625
+ 1.424150e-06 0.832500
+ 1.432050e-06 0.832500
+ 1.432150e-06 0.832375
+ 1.440050e-06 0.832375
+ 1.440150e-06 0.832250
+ 1.448050e-06 0.832250
+ 1.448150e-06 0.832125
+ 1.456050e-06 0.832125
+ 1.456150e-06 0.832000
+ 1.464050e-06 0.832000
+ 1.464150e-06 0.831875
+ 1.472050e-06 0.831875
+ 1.472150e-06 0.831750
+ 1.480050e-06 0.831750
+ 1.480150e-06 0.831625
+ 1.488050e-06 0.831625
+ 1.488150e-06 0.831500
+ 1.496050e-06 0.831500
+ 1.496150e-06 0.831375
+ 1.504050e-06 0.831375
+ 1.504150e-06 0.831250
+ 1.512050e-06 0.831250
+ 1.512150e-06 0.831125
+ 1.520050e-06 0.831125
+ 1.520150e-06 0.831000
+ 1.528050e-06 0.831000
+ 1.528150e-06 0.830875
+ 1.536050e-06 0.830875
+ 1.536150e-06 0.830750
+ 1.544050e-06 0.830750
+ 1.544150e-06 0.830625
+ 1.552050e-06 0.830625
+ 1.552150e-06 0.830500
+ 1.560050e-06 0.830500
+ 1.560150e-06 0.830375
+ 1.568050e-06 0.830375
+ 1.568150e-06 0.830250
+ 1.576050e-06 0.830250
+ 1.576150e-06 0.830125
+ 1.584050e-06 0.830125
+ 1.584150e-06 0.830000
+ 1.592050e-06 0.830000
+ 1.592150e-06 0.900000
+ )
