magic
tech sky130A
timestamp 0
<< metal1 >>
rect 112 -150 160 234
rect 384 -150 432 234
rect 656 -150 704 234
rect 928 -150 976 234
rect 1200 -150 1248 234
rect 1472 -150 1520 234
rect 1744 -150 1792 234
rect 2016 -150 2064 234
rect 2288 -150 2336 234
rect 2560 -150 2608 234
rect 2832 -150 2880 234
rect 3104 -150 3152 234
rect 3376 -150 3424 234
rect 3648 -150 3696 234
rect 3920 -150 3968 234
rect 4192 -150 4240 234
rect 4464 -150 4512 234
rect 4736 -150 4784 234
rect 5008 -150 5056 234
rect 5280 -150 5328 234
rect 5552 -150 5600 234
rect 5824 -150 5872 234
rect 6096 -150 6144 234
rect 6368 -150 6416 234
rect 6640 -150 6688 234
rect 6912 -150 6960 234
rect 7184 -150 7232 234
rect 7456 -150 7504 234
rect 7728 -150 7776 234
rect 8000 -150 8048 234
rect 8272 -150 8320 234
rect 8544 -150 8592 234
rect 8816 -150 8864 234
rect 9088 -150 9136 234
rect 9360 -150 9408 234
rect 9632 -150 9680 234
rect 9904 -150 9952 234
rect 10176 -150 10224 234
rect 10448 -150 10496 234
rect 10720 -150 10768 234
rect 10992 -150 11040 234
rect 11264 -150 11312 234
rect 11536 -150 11584 234
rect 11808 -150 11856 234
rect 12080 -150 12128 234
rect 12352 -150 12400 234
rect 12624 -150 12672 234
rect 12896 -150 12944 234
rect 13168 -150 13216 234
rect 13440 -150 13488 234
rect 13712 -150 13760 234
rect 13984 -150 14032 234
rect 14256 -150 14304 234
rect 14528 -150 14576 234
rect 14800 -150 14848 234
rect 15072 -150 15120 234
rect 15344 -150 15392 234
rect 15616 -150 15664 234
rect 15888 -150 15936 234
rect 16160 -150 16208 234
rect 16432 -150 16480 234
rect 16704 -150 16752 234
rect 16976 -150 17024 234
rect 17248 -150 17296 234
rect 17520 -150 17568 234
rect 17792 -150 17840 234
rect 18064 -150 18112 234
rect 18336 -150 18384 234
rect 18608 -150 18656 234
rect 18880 -150 18928 234
rect 19152 -150 19200 234
rect 19424 -150 19472 234
rect 19696 -150 19744 234
rect 19968 -150 20016 234
rect 20240 -150 20288 234
rect 20512 -150 20560 234
rect 20784 -150 20832 234
rect 21056 -150 21104 234
rect 21328 -150 21376 234
rect 21600 -150 21648 234
rect 21872 -150 21920 234
rect 22144 -150 22192 234
rect 22416 -150 22464 234
rect 22688 -150 22736 234
rect 22960 -150 23008 234
rect 23232 -150 23280 234
rect 23504 -150 23552 234
rect 23776 -150 23824 234
rect 24048 -150 24096 234
rect 24320 -150 24368 234
rect 24592 -150 24640 234
rect 24864 -150 24912 234
rect 25136 -150 25184 234
rect 25408 -150 25456 234
rect 25680 -150 25728 234
rect 25952 -150 26000 234
rect 26224 -150 26272 234
rect 26496 -150 26544 234
rect 26768 -150 26816 234
rect 27040 -150 27088 234
rect 27312 -150 27360 234
rect 27584 -150 27632 234
rect 27856 -150 27904 234
rect 28128 -150 28176 234
rect 28400 -150 28448 234
rect 28672 -150 28720 234
rect 28944 -150 28992 234
rect 29216 -150 29264 234
rect 29488 -150 29536 234
rect 29760 -150 29808 234
rect 30032 -150 30080 234
rect 30304 -150 30352 234
rect 30576 -150 30624 234
rect 30848 -150 30896 234
rect 31120 -150 31168 234
rect 31392 -150 31440 234
rect 31664 -150 31712 234
rect 31936 -150 31984 234
rect 32208 -150 32256 234
rect 32480 -150 32528 234
rect 32752 -150 32800 234
rect 33024 -150 33072 234
rect 33296 -150 33344 234
rect 33568 -150 33616 234
rect 33840 -150 33888 234
rect 34112 -150 34160 234
rect 34384 -150 34432 234
rect 34656 -150 34704 234
rect 34928 -150 34976 234
rect 35200 -150 35248 234
rect 35472 -150 35520 234
rect 35744 -150 35792 234
rect 36016 -150 36064 234
rect 36288 -150 36336 234
rect 36560 -150 36608 234
rect 36832 -150 36880 234
rect 37104 -150 37152 234
rect 37376 -150 37424 234
rect 37648 -150 37696 234
rect 37920 -150 37968 234
rect 38192 -150 38240 234
rect 38464 -150 38512 234
rect 38736 -150 38784 234
rect 39008 -150 39056 234
rect 39280 -150 39328 234
rect 39552 -150 39600 234
rect 39824 -150 39872 234
rect 40096 -150 40144 234
rect 40368 -150 40416 234
rect 40640 -150 40688 234
rect 40912 -150 40960 234
rect 41184 -150 41232 234
rect 41456 -150 41504 234
rect 41728 -150 41776 234
rect 42000 -150 42048 234
rect 42272 -150 42320 234
rect 42544 -150 42592 234
rect 42816 -150 42864 234
rect 43088 -150 43136 234
rect 43360 -150 43408 234
rect 43632 -150 43680 234
rect 43904 -150 43952 234
rect 44176 -150 44224 234
rect 44448 -150 44496 234
rect 44720 -150 44768 234
rect 44992 -150 45040 234
rect 45264 -150 45312 234
rect 45536 -150 45584 234
rect 45808 -150 45856 234
rect 46080 -150 46128 234
rect 46352 -150 46400 234
rect 46624 -150 46672 234
rect 46896 -150 46944 234
rect 47168 -150 47216 234
rect 47440 -150 47488 234
rect 47712 -150 47760 234
rect 47984 -150 48032 234
rect 48256 -150 48304 234
rect 48528 -150 48576 234
rect 48800 -150 48848 234
rect 49072 -150 49120 234
rect 49344 -150 49392 234
rect 49616 -150 49664 234
rect 49888 -150 49936 234
rect 50160 -150 50208 234
rect 50432 -150 50480 234
rect 50704 -150 50752 234
rect 50976 -150 51024 234
rect 51248 -150 51296 234
rect 51520 -150 51568 234
rect 51792 -150 51840 234
rect 52064 -150 52112 234
rect 52336 -150 52384 234
rect 52608 -150 52656 234
rect 52880 -150 52928 234
rect 53152 -150 53200 234
rect 53424 -150 53472 234
rect 53696 -150 53744 234
rect 53968 -150 54016 234
rect 54240 -150 54288 234
rect 54512 -150 54560 234
rect 54784 -150 54832 234
rect 55056 -150 55104 234
rect 55328 -150 55376 234
rect 55600 -150 55648 234
rect 55872 -150 55920 234
rect 56144 -150 56192 234
rect 56416 -150 56464 234
rect 56688 -150 56736 234
rect 56960 -150 57008 234
rect 57232 -150 57280 234
rect 57504 -150 57552 234
rect 57776 -150 57824 234
rect 58048 -150 58096 234
rect 58320 -150 58368 234
rect 58592 -150 58640 234
rect 58864 -150 58912 234
rect 59136 -150 59184 234
rect 59408 -150 59456 234
rect 59680 -150 59728 234
rect 59952 -150 60000 234
rect 60224 -150 60272 234
rect 60496 -150 60544 234
rect 60768 -150 60816 234
rect 61040 -150 61088 234
rect 61312 -150 61360 234
rect 61584 -150 61632 234
rect 61856 -150 61904 234
rect 62128 -150 62176 234
rect 62400 -150 62448 234
rect 62672 -150 62720 234
rect 62944 -150 62992 234
rect 63216 -150 63264 234
rect 63488 -150 63536 234
rect 63760 -150 63808 234
rect 64032 -150 64080 234
rect 64304 -150 64352 234
rect 64576 -150 64624 234
rect 64848 -150 64896 234
rect 65120 -150 65168 234
rect 65392 -150 65440 234
rect 65664 -150 65712 234
rect 65936 -150 65984 234
rect 66208 -150 66256 234
rect 66480 -150 66528 234
rect 66752 -150 66800 234
rect 67024 -150 67072 234
rect 67296 -150 67344 234
rect 67568 -150 67616 234
rect 67840 -150 67888 234
rect 68112 -150 68160 234
rect 68384 -150 68432 234
rect 68656 -150 68704 234
rect 68928 -150 68976 234
rect 69200 -150 69248 234
rect 69472 -150 69520 234
rect 69744 -150 69792 234
rect 70016 -150 70064 234
rect 70288 -150 70336 234
rect 70560 -150 70608 234
rect 70832 -150 70880 234
rect 71104 -150 71152 234
rect 71376 -150 71424 234
rect 71648 -150 71696 234
rect 71920 -150 71968 234
rect 72192 -150 72240 234
rect 72464 -150 72512 234
rect 72736 -150 72784 234
rect 73008 -150 73056 234
rect 73280 -150 73328 234
rect 73552 -150 73600 234
rect 73824 -150 73872 234
rect 74096 -150 74144 234
rect 74368 -150 74416 234
rect 74640 -150 74688 234
rect 74912 -150 74960 234
rect 75184 -150 75232 234
rect 75456 -150 75504 234
rect 75728 -150 75776 234
rect 76000 -150 76048 234
rect 76272 -150 76320 234
rect 76544 -150 76592 234
rect 76816 -150 76864 234
rect 77088 -150 77136 234
rect 77360 -150 77408 234
rect 77632 -150 77680 234
rect 77904 -150 77952 234
rect 78176 -150 78224 234
rect 78448 -150 78496 234
rect 78720 -150 78768 234
rect 78992 -150 79040 234
rect 79264 -150 79312 234
rect 79536 -150 79584 234
rect 79808 -150 79856 234
rect 80080 -150 80128 234
rect 80352 -150 80400 234
rect 80624 -150 80672 234
rect 80896 -150 80944 234
rect 81168 -150 81216 234
rect 81440 -150 81488 234
rect 81712 -150 81760 234
rect 81984 -150 82032 234
rect 82256 -150 82304 234
rect 82528 -150 82576 234
rect 82800 -150 82848 234
rect 83072 -150 83120 234
rect 83344 -150 83392 234
rect 83616 -150 83664 234
rect 83888 -150 83936 234
rect 84160 -150 84208 234
rect 84432 -150 84480 234
rect 84704 -150 84752 234
rect 84976 -150 85024 234
rect 85248 -150 85296 234
rect 85520 -150 85568 234
rect 85792 -150 85840 234
rect 86064 -150 86112 234
rect 86336 -150 86384 234
rect 86608 -150 86656 234
rect 86880 -150 86928 234
rect 87152 -150 87200 234
rect 87424 -150 87472 234
rect 87696 -150 87744 234
rect 87968 -150 88016 234
rect 88240 -150 88288 234
rect 88512 -150 88560 234
rect 88784 -150 88832 234
rect 89056 -150 89104 234
rect 89328 -150 89376 234
rect 89600 -150 89648 234
rect 89872 -150 89920 234
rect 90144 -150 90192 234
rect 90416 -150 90464 234
rect 90688 -150 90736 234
rect 90960 -150 91008 234
rect 91232 -150 91280 234
rect 91504 -150 91552 234
rect 91776 -150 91824 234
rect 92048 -150 92096 234
rect 92320 -150 92368 234
rect 92592 -150 92640 234
rect 92864 -150 92912 234
rect 93136 -150 93184 234
rect 93408 -150 93456 234
rect 93680 -150 93728 234
rect 93952 -150 94000 234
rect 94224 -150 94272 234
rect 94496 -150 94544 234
rect 94768 -150 94816 234
rect 95040 -150 95088 234
rect 95312 -150 95360 234
rect 95584 -150 95632 234
rect 95856 -150 95904 234
rect 96128 -150 96176 234
rect 96400 -150 96448 234
rect 96672 -150 96720 234
rect 96944 -150 96992 234
rect 97216 -150 97264 234
rect 97488 -150 97536 234
rect 97760 -150 97808 234
rect 98032 -150 98080 234
rect 98304 -150 98352 234
rect 98576 -150 98624 234
rect 98848 -150 98896 234
rect 99120 -150 99168 234
rect 99392 -150 99440 234
rect 99664 -150 99712 234
rect 99936 -150 99984 234
rect 100208 -150 100256 234
rect 100480 -150 100528 234
rect 100752 -150 100800 234
rect 101024 -150 101072 234
rect 101296 -150 101344 234
rect 101568 -150 101616 234
rect 101840 -150 101888 234
rect 102112 -150 102160 234
rect 102384 -150 102432 234
rect 102656 -150 102704 234
rect 102928 -150 102976 234
rect 103200 -150 103248 234
rect 103472 -150 103520 234
rect 103744 -150 103792 234
rect 104016 -150 104064 234
rect 104288 -150 104336 234
rect 104560 -150 104608 234
rect 104832 -150 104880 234
rect 105104 -150 105152 234
rect 105376 -150 105424 234
rect 105648 -150 105696 234
rect 105920 -150 105968 234
rect 106192 -150 106240 234
rect 106464 -150 106512 234
rect 106736 -150 106784 234
rect 107008 -150 107056 234
rect 107280 -150 107328 234
rect 107552 -150 107600 234
rect 107824 -150 107872 234
rect 108096 -150 108144 234
rect 108368 -150 108416 234
rect 108640 -150 108688 234
rect 108912 -150 108960 234
rect 109184 -150 109232 234
rect 109456 -150 109504 234
rect 109728 -150 109776 234
rect 110000 -150 110048 234
rect 110272 -150 110320 234
rect 110544 -150 110592 234
rect 110816 -150 110864 234
rect 111088 -150 111136 234
rect 111360 -150 111408 234
rect 111632 -150 111680 234
rect 111904 -150 111952 234
rect 112176 -150 112224 234
rect 112448 -150 112496 234
rect 112720 -150 112768 234
rect 112992 -150 113040 234
rect 113264 -150 113312 234
rect 113536 -150 113584 234
rect 113808 -150 113856 234
rect 114080 -150 114128 234
rect 114352 -150 114400 234
rect 114624 -150 114672 234
rect 114896 -150 114944 234
rect 115168 -150 115216 234
rect 115440 -150 115488 234
rect 115712 -150 115760 234
rect 115984 -150 116032 234
rect 116256 -150 116304 234
rect 116528 -150 116576 234
rect 116800 -150 116848 234
rect 117072 -150 117120 234
rect 117344 -150 117392 234
rect 117616 -150 117664 234
rect 117888 -150 117936 234
rect 118160 -150 118208 234
rect 118432 -150 118480 234
rect 118704 -150 118752 234
rect 118976 -150 119024 234
rect 119248 -150 119296 234
rect 119520 -150 119568 234
rect 119792 -150 119840 234
rect 120064 -150 120112 234
rect 120336 -150 120384 234
rect 120608 -150 120656 234
rect 120880 -150 120928 234
rect 121152 -150 121200 234
rect 121424 -150 121472 234
rect 121696 -150 121744 234
rect 121968 -150 122016 234
rect 122240 -150 122288 234
rect 122512 -150 122560 234
rect 122784 -150 122832 234
rect 123056 -150 123104 234
rect 123328 -150 123376 234
rect 123600 -150 123648 234
rect 123872 -150 123920 234
rect 124144 -150 124192 234
rect 124416 -150 124464 234
rect 124688 -150 124736 234
rect 124960 -150 125008 234
rect 125232 -150 125280 234
rect 125504 -150 125552 234
rect 125776 -150 125824 234
rect 126048 -150 126096 234
rect 126320 -150 126368 234
rect 126592 -150 126640 234
rect 126864 -150 126912 234
rect 127136 -150 127184 234
rect 127408 -150 127456 234
rect 127680 -150 127728 234
rect 127952 -150 128000 234
rect 128224 -150 128272 234
rect 128496 -150 128544 234
rect 128768 -150 128816 234
rect 129040 -150 129088 234
rect 129312 -150 129360 234
rect 129584 -150 129632 234
rect 129856 -150 129904 234
rect 130128 -150 130176 234
rect 130400 -150 130448 234
rect 130672 -150 130720 234
rect 130944 -150 130992 234
rect 131216 -150 131264 234
rect 131488 -150 131536 234
rect 131760 -150 131808 234
rect 132032 -150 132080 234
rect 132304 -150 132352 234
rect 132576 -150 132624 234
rect 132848 -150 132896 234
rect 133120 -150 133168 234
rect 133392 -150 133440 234
rect 133664 -150 133712 234
rect 133936 -150 133984 234
rect 134208 -150 134256 234
rect 134480 -150 134528 234
rect 134752 -150 134800 234
rect 135024 -150 135072 234
rect 135296 -150 135344 234
rect 135568 -150 135616 234
rect 135840 -150 135888 234
rect 136112 -150 136160 234
rect 136384 -150 136432 234
rect 136656 -150 136704 234
rect 136928 -150 136976 234
rect 137200 -150 137248 234
rect 137472 -150 137520 234
rect 137744 -150 137792 234
rect 138016 -150 138064 234
rect 138288 -150 138336 234
rect 138560 -150 138608 234
rect 138832 -150 138880 234
rect 139104 -150 139152 234
rect 139376 -150 139424 234
rect 139648 -150 139696 234
rect 139920 -150 139968 234
rect 140192 -150 140240 234
rect 140464 -150 140512 234
rect 140736 -150 140784 234
rect 141008 -150 141056 234
rect 141280 -150 141328 234
rect 141552 -150 141600 234
rect 141824 -150 141872 234
rect 142096 -150 142144 234
rect 142368 -150 142416 234
rect 142640 -150 142688 234
rect 142912 -150 142960 234
rect 143184 -150 143232 234
rect 143456 -150 143504 234
rect 143728 -150 143776 234
rect 144000 -150 144048 234
rect 144272 -150 144320 234
rect 144544 -150 144592 234
rect 144816 -150 144864 234
rect 145088 -150 145136 234
rect 145360 -150 145408 234
rect 145632 -150 145680 234
rect 145904 -150 145952 234
rect 146176 -150 146224 234
rect 146448 -150 146496 234
rect 146720 -150 146768 234
rect 146992 -150 147040 234
rect 147264 -150 147312 234
rect 147536 -150 147584 234
rect 147808 -150 147856 234
rect 148080 -150 148128 234
rect 148352 -150 148400 234
rect 148624 -150 148672 234
rect 148896 -150 148944 234
rect 149168 -150 149216 234
rect 149440 -150 149488 234
rect 149712 -150 149760 234
rect 149984 -150 150032 234
rect 150256 -150 150304 234
rect 150528 -150 150576 234
rect 150800 -150 150848 234
rect 151072 -150 151120 234
rect 151344 -150 151392 234
rect 151616 -150 151664 234
rect 151888 -150 151936 234
rect 152160 -150 152208 234
rect 152432 -150 152480 234
rect 152704 -150 152752 234
rect 152976 -150 153024 234
rect 153248 -150 153296 234
rect 153520 -150 153568 234
rect 153792 -150 153840 234
rect 154064 -150 154112 234
rect 154336 -150 154384 234
rect 154608 -150 154656 234
rect 154880 -150 154928 234
rect 155152 -150 155200 234
rect 155424 -150 155472 234
rect 155696 -150 155744 234
rect 155968 -150 156016 234
rect 156240 -150 156288 234
rect 156512 -150 156560 234
rect 156784 -150 156832 234
rect 157056 -150 157104 234
rect 157328 -150 157376 234
rect 157600 -150 157648 234
rect 157872 -150 157920 234
rect 158144 -150 158192 234
rect 158416 -150 158464 234
rect 158688 -150 158736 234
rect 158960 -150 159008 234
rect 159232 -150 159280 234
rect 159504 -150 159552 234
rect 159776 -150 159824 234
rect 160048 -150 160096 234
rect 160320 -150 160368 234
rect 160592 -150 160640 234
rect 160864 -150 160912 234
rect 161136 -150 161184 234
rect 161408 -150 161456 234
rect 161680 -150 161728 234
rect 161952 -150 162000 234
rect 162224 -150 162272 234
rect 162496 -150 162544 234
rect 162768 -150 162816 234
rect 163040 -150 163088 234
rect 163312 -150 163360 234
rect 163584 -150 163632 234
rect 163856 -150 163904 234
rect 164128 -150 164176 234
rect 164400 -150 164448 234
rect 164672 -150 164720 234
rect 164944 -150 164992 234
rect 165216 -150 165264 234
rect 165488 -150 165536 234
rect 165760 -150 165808 234
rect 166032 -150 166080 234
rect 166304 -150 166352 234
rect 166576 -150 166624 234
rect 166848 -150 166896 234
rect 167120 -150 167168 234
rect 167392 -150 167440 234
rect 167664 -150 167712 234
rect 167936 -150 167984 234
rect 168208 -150 168256 234
rect 168480 -150 168528 234
rect 168752 -150 168800 234
rect 169024 -150 169072 234
rect 169296 -150 169344 234
rect 169568 -150 169616 234
rect 169840 -150 169888 234
rect 170112 -150 170160 234
rect 170384 -150 170432 234
rect 170656 -150 170704 234
rect 170928 -150 170976 234
rect 171200 -150 171248 234
rect 171472 -150 171520 234
rect 171744 -150 171792 234
rect 172016 -150 172064 234
rect 172288 -150 172336 234
rect 172560 -150 172608 234
rect 172832 -150 172880 234
rect 173104 -150 173152 234
rect 173376 -150 173424 234
rect 173648 -150 173696 234
rect 173920 -150 173968 234
rect 174192 -150 174240 234
rect 174464 -150 174512 234
rect 174736 -150 174784 234
rect 175008 -150 175056 234
rect 175280 -150 175328 234
rect 175552 -150 175600 234
rect 175824 -150 175872 234
rect 176096 -150 176144 234
rect 176368 -150 176416 234
rect 176640 -150 176688 234
rect 176912 -150 176960 234
rect 177184 -150 177232 234
rect 177456 -150 177504 234
rect 177728 -150 177776 234
rect 178000 -150 178048 234
rect 178272 -150 178320 234
rect 178544 -150 178592 234
rect 178816 -150 178864 234
rect 179088 -150 179136 234
rect 179360 -150 179408 234
rect 179632 -150 179680 234
rect 179904 -150 179952 234
rect 180176 -150 180224 234
rect 180448 -150 180496 234
rect 180720 -150 180768 234
rect 180992 -150 181040 234
rect 181264 -150 181312 234
rect 181536 -150 181584 234
rect 181808 -150 181856 234
rect 182080 -150 182128 234
rect 182352 -150 182400 234
rect 182624 -150 182672 234
rect 182896 -150 182944 234
rect 183168 -150 183216 234
rect 183440 -150 183488 234
rect 183712 -150 183760 234
rect 183984 -150 184032 234
rect 184256 -150 184304 234
rect 184528 -150 184576 234
rect 184800 -150 184848 234
rect 185072 -150 185120 234
rect 185344 -150 185392 234
rect 185616 -150 185664 234
rect 185888 -150 185936 234
rect 186160 -150 186208 234
rect 186432 -150 186480 234
rect 186704 -150 186752 234
rect 186976 -150 187024 234
rect 187248 -150 187296 234
rect 187520 -150 187568 234
rect 187792 -150 187840 234
rect 188064 -150 188112 234
rect 188336 -150 188384 234
rect 188608 -150 188656 234
rect 188880 -150 188928 234
rect 189152 -150 189200 234
rect 189424 -150 189472 234
rect 189696 -150 189744 234
rect 189968 -150 190016 234
rect 190240 -150 190288 234
rect 190512 -150 190560 234
rect 190784 -150 190832 234
rect 191056 -150 191104 234
rect 191328 -150 191376 234
rect 191600 -150 191648 234
rect 191872 -150 191920 234
rect 192144 -150 192192 234
rect 192416 -150 192464 234
rect 192688 -150 192736 234
rect 192960 -150 193008 234
rect 193232 -150 193280 234
rect 193504 -150 193552 234
rect 193776 -150 193824 234
rect 194048 -150 194096 234
rect 194320 -150 194368 234
rect 194592 -150 194640 234
rect 194864 -150 194912 234
rect 195136 -150 195184 234
rect 195408 -150 195456 234
rect 195680 -150 195728 234
rect 195952 -150 196000 234
rect 196224 -150 196272 234
rect 196496 -150 196544 234
rect 196768 -150 196816 234
rect 197040 -150 197088 234
rect 197312 -150 197360 234
rect 197584 -150 197632 234
rect 197856 -150 197904 234
rect 198128 -150 198176 234
rect 198400 -150 198448 234
rect 198672 -150 198720 234
rect 198944 -150 198992 234
rect 199216 -150 199264 234
rect 199488 -150 199536 234
rect 199760 -150 199808 234
rect 200032 -150 200080 234
rect 200304 -150 200352 234
rect 200576 -150 200624 234
rect 200848 -150 200896 234
rect 201120 -150 201168 234
rect 201392 -150 201440 234
rect 201664 -150 201712 234
rect 201936 -150 201984 234
rect 202208 -150 202256 234
rect 202480 -150 202528 234
rect 202752 -150 202800 234
rect 203024 -150 203072 234
rect 203296 -150 203344 234
rect 203568 -150 203616 234
rect 203840 -150 203888 234
rect 204112 -150 204160 234
rect 204384 -150 204432 234
rect 204656 -150 204704 234
rect 204928 -150 204976 234
rect 205200 -150 205248 234
rect 205472 -150 205520 234
rect 205744 -150 205792 234
rect 206016 -150 206064 234
rect 206288 -150 206336 234
rect 206560 -150 206608 234
rect 206832 -150 206880 234
rect 207104 -150 207152 234
rect 207376 -150 207424 234
rect 207648 -150 207696 234
rect 207920 -150 207968 234
rect 208192 -150 208240 234
rect 208464 -150 208512 234
rect 208736 -150 208784 234
rect 209008 -150 209056 234
rect 209280 -150 209328 234
rect 209552 -150 209600 234
rect 209824 -150 209872 234
rect 210096 -150 210144 234
rect 210368 -150 210416 234
rect 210640 -150 210688 234
rect 210912 -150 210960 234
rect 211184 -150 211232 234
rect 211456 -150 211504 234
rect 211728 -150 211776 234
rect 212000 -150 212048 234
rect 212272 -150 212320 234
rect 212544 -150 212592 234
rect 212816 -150 212864 234
rect 213088 -150 213136 234
rect 213360 -150 213408 234
rect 213632 -150 213680 234
rect 213904 -150 213952 234
rect 214176 -150 214224 234
rect 214448 -150 214496 234
rect 214720 -150 214768 234
rect 214992 -150 215040 234
rect 215264 -150 215312 234
rect 215536 -150 215584 234
rect 215808 -150 215856 234
rect 216080 -150 216128 234
rect 216352 -150 216400 234
rect 216624 -150 216672 234
rect 216896 -150 216944 234
rect 217168 -150 217216 234
rect 217440 -150 217488 234
rect 217712 -150 217760 234
rect 217984 -150 218032 234
rect 218256 -150 218304 234
rect 218528 -150 218576 234
rect 218800 -150 218848 234
rect 219072 -150 219120 234
rect 219344 -150 219392 234
rect 219616 -150 219664 234
rect 219888 -150 219936 234
rect 220160 -150 220208 234
rect 220432 -150 220480 234
rect 220704 -150 220752 234
rect 220976 -150 221024 234
rect 221248 -150 221296 234
rect 221520 -150 221568 234
rect 221792 -150 221840 234
rect 222064 -150 222112 234
rect 222336 -150 222384 234
rect 222608 -150 222656 234
rect 222880 -150 222928 234
rect 223152 -150 223200 234
rect 223424 -150 223472 234
rect 223696 -150 223744 234
rect 223968 -150 224016 234
rect 224240 -150 224288 234
rect 224512 -150 224560 234
rect 224784 -150 224832 234
rect 225056 -150 225104 234
rect 225328 -150 225376 234
rect 225600 -150 225648 234
rect 225872 -150 225920 234
rect 226144 -150 226192 234
rect 226416 -150 226464 234
rect 226688 -150 226736 234
rect 226960 -150 227008 234
rect 227232 -150 227280 234
rect 227504 -150 227552 234
rect 227776 -150 227824 234
rect 228048 -150 228096 234
rect 228320 -150 228368 234
rect 228592 -150 228640 234
rect 228864 -150 228912 234
rect 229136 -150 229184 234
rect 229408 -150 229456 234
rect 229680 -150 229728 234
rect 229952 -150 230000 234
rect 230224 -150 230272 234
rect 230496 -150 230544 234
rect 230768 -150 230816 234
rect 231040 -150 231088 234
rect 231312 -150 231360 234
rect 231584 -150 231632 234
rect 231856 -150 231904 234
rect 232128 -150 232176 234
rect 232400 -150 232448 234
rect 232672 -150 232720 234
rect 232944 -150 232992 234
rect 233216 -150 233264 234
rect 233488 -150 233536 234
rect 233760 -150 233808 234
rect 234032 -150 234080 234
rect 234304 -150 234352 234
rect 234576 -150 234624 234
rect 234848 -150 234896 234
rect 235120 -150 235168 234
rect 235392 -150 235440 234
rect 235664 -150 235712 234
rect 235936 -150 235984 234
rect 236208 -150 236256 234
rect 236480 -150 236528 234
rect 236752 -150 236800 234
rect 237024 -150 237072 234
rect 237296 -150 237344 234
rect 237568 -150 237616 234
rect 237840 -150 237888 234
rect 238112 -150 238160 234
rect 238384 -150 238432 234
rect 238656 -150 238704 234
rect 238928 -150 238976 234
rect 239200 -150 239248 234
rect 239472 -150 239520 234
rect 239744 -150 239792 234
rect 240016 -150 240064 234
rect 240288 -150 240336 234
rect 240560 -150 240608 234
rect 240832 -150 240880 234
rect 241104 -150 241152 234
rect 241376 -150 241424 234
rect 241648 -150 241696 234
rect 241920 -150 241968 234
rect 242192 -150 242240 234
rect 242464 -150 242512 234
rect 242736 -150 242784 234
rect 243008 -150 243056 234
rect 243280 -150 243328 234
rect 243552 -150 243600 234
rect 243824 -150 243872 234
rect 244096 -150 244144 234
rect 244368 -150 244416 234
rect 244640 -150 244688 234
rect 244912 -150 244960 234
rect 245184 -150 245232 234
rect 245456 -150 245504 234
rect 245728 -150 245776 234
rect 246000 -150 246048 234
rect 246272 -150 246320 234
rect 246544 -150 246592 234
rect 246816 -150 246864 234
rect 247088 -150 247136 234
rect 247360 -150 247408 234
rect 247632 -150 247680 234
rect 247904 -150 247952 234
rect 248176 -150 248224 234
rect 248448 -150 248496 234
rect 248720 -150 248768 234
rect 248992 -150 249040 234
rect 249264 -150 249312 234
rect 249536 -150 249584 234
rect 249808 -150 249856 234
<< metal2 >>
rect -7 77 250007 91
rect -7 49 250007 63
rect -7 21 250007 35
rect -7 -7 250007 7
<< labels >>
flabel metal2 s -7 -7 7 7 0 FreeSans 112 0 0 0 bus0_drv
port 0 nsew signal input
flabel metal2 s 124993 -7 125007 7 0 FreeSans 112 0 0 0 bus0_mid
port 1 nsew signal output
flabel metal2 s 249993 -7 250007 7 0 FreeSans 112 0 0 0 bus0_far
port 2 nsew signal output
flabel metal2 s -7 21 7 35 0 FreeSans 112 0 0 0 bus1_drv
port 3 nsew signal input
flabel metal2 s 124993 21 125007 35 0 FreeSans 112 0 0 0 bus1_mid
port 4 nsew signal output
flabel metal2 s 249993 21 250007 35 0 FreeSans 112 0 0 0 bus1_far
port 5 nsew signal output
flabel metal2 s -7 49 7 63 0 FreeSans 112 0 0 0 bus2_drv
port 6 nsew signal input
flabel metal2 s 124993 49 125007 63 0 FreeSans 112 0 0 0 bus2_mid
port 7 nsew signal output
flabel metal2 s 249993 49 250007 63 0 FreeSans 112 0 0 0 bus2_far
port 8 nsew signal output
flabel metal2 s -7 77 7 91 0 FreeSans 112 0 0 0 bus3_drv
port 9 nsew signal input
flabel metal2 s 124993 77 125007 91 0 FreeSans 112 0 0 0 bus3_mid
port 10 nsew signal output
flabel metal2 s 249993 77 250007 91 0 FreeSans 112 0 0 0 bus3_far
port 11 nsew signal output
rlabel metal1 136 42 136 42 0 VGND
rlabel metal1 408 42 408 42 0 VPWR
rlabel metal2 2500 0 2500 0 0 bus0
rlabel metal2 2500 28 2500 28 0 bus1
rlabel metal2 2500 56 2500 56 0 bus2
rlabel metal2 2500 84 2500 84 0 bus3
<< properties >>
string FIXED_BBOX -507 -674 250507 758
string generator ipmor draw
<< end >>
