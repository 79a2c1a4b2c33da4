magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -32 21734 -26 21786
rect 26 21774 32 21786
rect 19968 21774 19974 21786
rect 26 21746 19974 21774
rect 26 21734 32 21746
rect 19968 21734 19974 21746
rect 20026 21774 20032 21786
rect 39968 21774 39974 21786
rect 20026 21746 39974 21774
rect 20026 21734 20032 21746
rect 39968 21734 39974 21746
rect 40026 21774 40032 21786
rect 59968 21774 59974 21786
rect 40026 21746 59974 21774
rect 40026 21734 40032 21746
rect 59968 21734 59974 21746
rect 60026 21774 60032 21786
rect 79968 21774 79974 21786
rect 60026 21746 79974 21774
rect 60026 21734 60032 21746
rect 79968 21734 79974 21746
rect 80026 21774 80032 21786
rect 99968 21774 99974 21786
rect 80026 21746 99974 21774
rect 80026 21734 80032 21746
rect 99968 21734 99974 21746
rect 100026 21734 100032 21786
rect -32 17382 -26 17434
rect 26 17422 32 17434
rect 9952 17422 10048 17456
rect 19968 17422 19974 17434
rect 26 17394 19974 17422
rect 26 17382 32 17394
rect 9952 17360 10048 17394
rect 19968 17382 19974 17394
rect 20026 17422 20032 17434
rect 29952 17422 30048 17456
rect 39968 17422 39974 17434
rect 20026 17394 39974 17422
rect 20026 17382 20032 17394
rect 29952 17360 30048 17394
rect 39968 17382 39974 17394
rect 40026 17422 40032 17434
rect 59968 17422 59974 17434
rect 40026 17394 59974 17422
rect 40026 17382 40032 17394
rect 59968 17382 59974 17394
rect 60026 17422 60032 17434
rect 69952 17422 70048 17456
rect 79968 17422 79974 17434
rect 60026 17394 79974 17422
rect 60026 17382 60032 17394
rect 69952 17360 70048 17394
rect 79968 17382 79974 17394
rect 80026 17422 80032 17434
rect 89952 17422 90048 17456
rect 99968 17422 99974 17434
rect 80026 17394 99974 17422
rect 80026 17382 80032 17394
rect 89952 17360 90048 17394
rect 99968 17382 99974 17394
rect 100026 17382 100032 17434
rect -32 13030 -26 13082
rect 26 13070 32 13082
rect 9952 13070 10048 13104
rect 19968 13070 19974 13082
rect 26 13042 19974 13070
rect 26 13030 32 13042
rect 9952 13008 10048 13042
rect 19968 13030 19974 13042
rect 20026 13070 20032 13082
rect 29952 13070 30048 13104
rect 39968 13070 39974 13082
rect 20026 13042 39974 13070
rect 20026 13030 20032 13042
rect 29952 13008 30048 13042
rect 39968 13030 39974 13042
rect 40026 13070 40032 13082
rect 59968 13070 59974 13082
rect 40026 13042 59974 13070
rect 40026 13030 40032 13042
rect 59968 13030 59974 13042
rect 60026 13070 60032 13082
rect 69952 13070 70048 13104
rect 79968 13070 79974 13082
rect 60026 13042 79974 13070
rect 60026 13030 60032 13042
rect 69952 13008 70048 13042
rect 79968 13030 79974 13042
rect 80026 13070 80032 13082
rect 89952 13070 90048 13104
rect 99968 13070 99974 13082
rect 80026 13042 99974 13070
rect 80026 13030 80032 13042
rect 89952 13008 90048 13042
rect 99968 13030 99974 13042
rect 100026 13030 100032 13082
rect -32 8678 -26 8730
rect 26 8718 32 8730
rect 9952 8718 10048 8752
rect 19968 8718 19974 8730
rect 26 8690 19974 8718
rect 26 8678 32 8690
rect 9952 8656 10048 8690
rect 19968 8678 19974 8690
rect 20026 8718 20032 8730
rect 29952 8718 30048 8752
rect 39968 8718 39974 8730
rect 20026 8690 39974 8718
rect 20026 8678 20032 8690
rect 29952 8656 30048 8690
rect 39968 8678 39974 8690
rect 40026 8718 40032 8730
rect 59968 8718 59974 8730
rect 40026 8690 59974 8718
rect 40026 8678 40032 8690
rect 59968 8678 59974 8690
rect 60026 8718 60032 8730
rect 69952 8718 70048 8752
rect 79968 8718 79974 8730
rect 60026 8690 79974 8718
rect 60026 8678 60032 8690
rect 69952 8656 70048 8690
rect 79968 8678 79974 8690
rect 80026 8718 80032 8730
rect 89952 8718 90048 8752
rect 99968 8718 99974 8730
rect 80026 8690 99974 8718
rect 80026 8678 80032 8690
rect 89952 8656 90048 8690
rect 99968 8678 99974 8690
rect 100026 8678 100032 8730
rect -32 4326 -26 4378
rect 26 4366 32 4378
rect 9952 4366 10048 4400
rect 19968 4366 19974 4378
rect 26 4338 19974 4366
rect 26 4326 32 4338
rect 9952 4304 10048 4338
rect 19968 4326 19974 4338
rect 20026 4366 20032 4378
rect 29952 4366 30048 4400
rect 39968 4366 39974 4378
rect 20026 4338 39974 4366
rect 20026 4326 20032 4338
rect 29952 4304 30048 4338
rect 39968 4326 39974 4338
rect 40026 4366 40032 4378
rect 59968 4366 59974 4378
rect 40026 4338 59974 4366
rect 40026 4326 40032 4338
rect 59968 4326 59974 4338
rect 60026 4366 60032 4378
rect 69952 4366 70048 4400
rect 79968 4366 79974 4378
rect 60026 4338 79974 4366
rect 60026 4326 60032 4338
rect 69952 4304 70048 4338
rect 79968 4326 79974 4338
rect 80026 4366 80032 4378
rect 89952 4366 90048 4400
rect 99968 4366 99974 4378
rect 80026 4338 99974 4366
rect 80026 4326 80032 4338
rect 89952 4304 90048 4338
rect 99968 4326 99974 4338
rect 100026 4326 100032 4378
rect -32 -26 -26 26
rect 26 14 32 26
rect 19968 14 19974 26
rect 26 -14 19974 14
rect 26 -26 32 -14
rect 19968 -26 19974 -14
rect 20026 14 20032 26
rect 39968 14 39974 26
rect 20026 -14 39974 14
rect 20026 -26 20032 -14
rect 39968 -26 39974 -14
rect 40026 14 40032 26
rect 59968 14 59974 26
rect 40026 -14 59974 14
rect 40026 -26 40032 -14
rect 59968 -26 59974 -14
rect 60026 14 60032 26
rect 79968 14 79974 26
rect 60026 -14 79974 14
rect 60026 -26 60032 -14
rect 79968 -26 79974 -14
rect 80026 14 80032 26
rect 99968 14 99974 26
rect 80026 -14 99974 14
rect 80026 -26 80032 -14
rect 99968 -26 99974 -14
rect 100026 -26 100032 26
<< via1 >>
rect -26 21734 26 21786
rect 19974 21734 20026 21786
rect 39974 21734 40026 21786
rect 59974 21734 60026 21786
rect 79974 21734 80026 21786
rect 99974 21734 100026 21786
rect -26 17382 26 17434
rect 19974 17382 20026 17434
rect 39974 17382 40026 17434
rect 59974 17382 60026 17434
rect 79974 17382 80026 17434
rect 99974 17382 100026 17434
rect -26 13030 26 13082
rect 19974 13030 20026 13082
rect 39974 13030 40026 13082
rect 59974 13030 60026 13082
rect 79974 13030 80026 13082
rect 99974 13030 100026 13082
rect -26 8678 26 8730
rect 19974 8678 20026 8730
rect 39974 8678 40026 8730
rect 59974 8678 60026 8730
rect 79974 8678 80026 8730
rect 99974 8678 100026 8730
rect -26 4326 26 4378
rect 19974 4326 20026 4378
rect 39974 4326 40026 4378
rect 59974 4326 60026 4378
rect 79974 4326 80026 4378
rect 99974 4326 100026 4378
rect -26 -26 26 26
rect 19974 -26 20026 26
rect 39974 -26 40026 26
rect 59974 -26 60026 26
rect 79974 -26 80026 26
rect 99974 -26 100026 26
<< metal2 >>
rect -28 21788 28 21797
rect -28 21723 28 21732
rect 19972 21788 20028 21797
rect 19972 21723 20028 21732
rect 39972 21788 40028 21797
rect 39972 21723 40028 21732
rect 59972 21788 60028 21797
rect 59972 21723 60028 21732
rect 79972 21788 80028 21797
rect 79972 21723 80028 21732
rect 99972 21788 100028 21797
rect 99972 21723 100028 21732
rect -28 17436 28 17445
rect -28 17371 28 17380
rect 19972 17436 20028 17445
rect 19972 17371 20028 17380
rect 39972 17436 40028 17445
rect 39972 17371 40028 17380
rect 59972 17436 60028 17445
rect 59972 17371 60028 17380
rect 79972 17436 80028 17445
rect 79972 17371 80028 17380
rect 99972 17436 100028 17445
rect 99972 17371 100028 17380
rect -28 13084 28 13093
rect -28 13019 28 13028
rect 19972 13084 20028 13093
rect 19972 13019 20028 13028
rect 39972 13084 40028 13093
rect 39972 13019 40028 13028
rect 59972 13084 60028 13093
rect 59972 13019 60028 13028
rect 79972 13084 80028 13093
rect 79972 13019 80028 13028
rect 99972 13084 100028 13093
rect 99972 13019 100028 13028
rect -28 8732 28 8741
rect -28 8667 28 8676
rect 19972 8732 20028 8741
rect 19972 8667 20028 8676
rect 39972 8732 40028 8741
rect 39972 8667 40028 8676
rect 59972 8732 60028 8741
rect 59972 8667 60028 8676
rect 79972 8732 80028 8741
rect 79972 8667 80028 8676
rect 99972 8732 100028 8741
rect 99972 8667 100028 8676
rect -28 4380 28 4389
rect -28 4315 28 4324
rect 19972 4380 20028 4389
rect 19972 4315 20028 4324
rect 39972 4380 40028 4389
rect 39972 4315 40028 4324
rect 59972 4380 60028 4389
rect 59972 4315 60028 4324
rect 79972 4380 80028 4389
rect 79972 4315 80028 4324
rect 99972 4380 100028 4389
rect 99972 4315 100028 4324
rect -28 28 28 37
rect -28 -37 28 -28
rect 19972 28 20028 37
rect 19972 -37 20028 -28
rect 39972 28 40028 37
rect 39972 -37 40028 -28
rect 59972 28 60028 37
rect 59972 -37 60028 -28
rect 79972 28 80028 37
rect 79972 -37 80028 -28
rect 99972 28 100028 37
rect 99972 -37 100028 -28
<< via2 >>
rect -28 21786 28 21788
rect -28 21734 -26 21786
rect -26 21734 26 21786
rect 26 21734 28 21786
rect -28 21732 28 21734
rect 19972 21786 20028 21788
rect 19972 21734 19974 21786
rect 19974 21734 20026 21786
rect 20026 21734 20028 21786
rect 19972 21732 20028 21734
rect 39972 21786 40028 21788
rect 39972 21734 39974 21786
rect 39974 21734 40026 21786
rect 40026 21734 40028 21786
rect 39972 21732 40028 21734
rect 59972 21786 60028 21788
rect 59972 21734 59974 21786
rect 59974 21734 60026 21786
rect 60026 21734 60028 21786
rect 59972 21732 60028 21734
rect 79972 21786 80028 21788
rect 79972 21734 79974 21786
rect 79974 21734 80026 21786
rect 80026 21734 80028 21786
rect 79972 21732 80028 21734
rect 99972 21786 100028 21788
rect 99972 21734 99974 21786
rect 99974 21734 100026 21786
rect 100026 21734 100028 21786
rect 99972 21732 100028 21734
rect -28 17434 28 17436
rect -28 17382 -26 17434
rect -26 17382 26 17434
rect 26 17382 28 17434
rect -28 17380 28 17382
rect 19972 17434 20028 17436
rect 19972 17382 19974 17434
rect 19974 17382 20026 17434
rect 20026 17382 20028 17434
rect 19972 17380 20028 17382
rect 39972 17434 40028 17436
rect 39972 17382 39974 17434
rect 39974 17382 40026 17434
rect 40026 17382 40028 17434
rect 39972 17380 40028 17382
rect 59972 17434 60028 17436
rect 59972 17382 59974 17434
rect 59974 17382 60026 17434
rect 60026 17382 60028 17434
rect 59972 17380 60028 17382
rect 79972 17434 80028 17436
rect 79972 17382 79974 17434
rect 79974 17382 80026 17434
rect 80026 17382 80028 17434
rect 79972 17380 80028 17382
rect 99972 17434 100028 17436
rect 99972 17382 99974 17434
rect 99974 17382 100026 17434
rect 100026 17382 100028 17434
rect 99972 17380 100028 17382
rect -28 13082 28 13084
rect -28 13030 -26 13082
rect -26 13030 26 13082
rect 26 13030 28 13082
rect -28 13028 28 13030
rect 19972 13082 20028 13084
rect 19972 13030 19974 13082
rect 19974 13030 20026 13082
rect 20026 13030 20028 13082
rect 19972 13028 20028 13030
rect 39972 13082 40028 13084
rect 39972 13030 39974 13082
rect 39974 13030 40026 13082
rect 40026 13030 40028 13082
rect 39972 13028 40028 13030
rect 59972 13082 60028 13084
rect 59972 13030 59974 13082
rect 59974 13030 60026 13082
rect 60026 13030 60028 13082
rect 59972 13028 60028 13030
rect 79972 13082 80028 13084
rect 79972 13030 79974 13082
rect 79974 13030 80026 13082
rect 80026 13030 80028 13082
rect 79972 13028 80028 13030
rect 99972 13082 100028 13084
rect 99972 13030 99974 13082
rect 99974 13030 100026 13082
rect 100026 13030 100028 13082
rect 99972 13028 100028 13030
rect -28 8730 28 8732
rect -28 8678 -26 8730
rect -26 8678 26 8730
rect 26 8678 28 8730
rect -28 8676 28 8678
rect 19972 8730 20028 8732
rect 19972 8678 19974 8730
rect 19974 8678 20026 8730
rect 20026 8678 20028 8730
rect 19972 8676 20028 8678
rect 39972 8730 40028 8732
rect 39972 8678 39974 8730
rect 39974 8678 40026 8730
rect 40026 8678 40028 8730
rect 39972 8676 40028 8678
rect 59972 8730 60028 8732
rect 59972 8678 59974 8730
rect 59974 8678 60026 8730
rect 60026 8678 60028 8730
rect 59972 8676 60028 8678
rect 79972 8730 80028 8732
rect 79972 8678 79974 8730
rect 79974 8678 80026 8730
rect 80026 8678 80028 8730
rect 79972 8676 80028 8678
rect 99972 8730 100028 8732
rect 99972 8678 99974 8730
rect 99974 8678 100026 8730
rect 100026 8678 100028 8730
rect 99972 8676 100028 8678
rect -28 4378 28 4380
rect -28 4326 -26 4378
rect -26 4326 26 4378
rect 26 4326 28 4378
rect -28 4324 28 4326
rect 19972 4378 20028 4380
rect 19972 4326 19974 4378
rect 19974 4326 20026 4378
rect 20026 4326 20028 4378
rect 19972 4324 20028 4326
rect 39972 4378 40028 4380
rect 39972 4326 39974 4378
rect 39974 4326 40026 4378
rect 40026 4326 40028 4378
rect 39972 4324 40028 4326
rect 59972 4378 60028 4380
rect 59972 4326 59974 4378
rect 59974 4326 60026 4378
rect 60026 4326 60028 4378
rect 59972 4324 60028 4326
rect 79972 4378 80028 4380
rect 79972 4326 79974 4378
rect 79974 4326 80026 4378
rect 80026 4326 80028 4378
rect 79972 4324 80028 4326
rect 99972 4378 100028 4380
rect 99972 4326 99974 4378
rect 99974 4326 100026 4378
rect 100026 4326 100028 4378
rect 99972 4324 100028 4326
rect -28 26 28 28
rect -28 -26 -26 26
rect -26 -26 26 26
rect 26 -26 28 26
rect -28 -28 28 -26
rect 19972 26 20028 28
rect 19972 -26 19974 26
rect 19974 -26 20026 26
rect 20026 -26 20028 26
rect 19972 -28 20028 -26
rect 39972 26 40028 28
rect 39972 -26 39974 26
rect 39974 -26 40026 26
rect 40026 -26 40028 26
rect 39972 -28 40028 -26
rect 59972 26 60028 28
rect 59972 -26 59974 26
rect 59974 -26 60026 26
rect 60026 -26 60028 26
rect 59972 -28 60028 -26
rect 79972 26 80028 28
rect 79972 -26 79974 26
rect 79974 -26 80026 26
rect 80026 -26 80028 26
rect 79972 -28 80028 -26
rect 99972 26 100028 28
rect 99972 -26 99974 26
rect 99974 -26 100026 26
rect 100026 -26 100028 26
rect 99972 -28 100028 -26
<< metal3 >>
rect -33 21792 33 21793
rect 19967 21792 20033 21793
rect 39967 21792 40033 21793
rect 59967 21792 60033 21793
rect 79967 21792 80033 21793
rect 99967 21792 100033 21793
rect -38 21790 -32 21792
rect -90 21730 -32 21790
rect 32 21790 38 21792
rect 19962 21790 19968 21792
rect -38 21728 -32 21730
rect 32 21730 90 21790
rect 19910 21730 19968 21790
rect 20032 21790 20038 21792
rect 39962 21790 39968 21792
rect 32 21728 38 21730
rect 19962 21728 19968 21730
rect 20032 21730 20090 21790
rect 39910 21730 39968 21790
rect 40032 21790 40038 21792
rect 59962 21790 59968 21792
rect 20032 21728 20038 21730
rect 39962 21728 39968 21730
rect 40032 21730 40090 21790
rect 59910 21730 59968 21790
rect 60032 21790 60038 21792
rect 79962 21790 79968 21792
rect 40032 21728 40038 21730
rect 59962 21728 59968 21730
rect 60032 21730 60090 21790
rect 79910 21730 79968 21790
rect 80032 21790 80038 21792
rect 99962 21790 99968 21792
rect 60032 21728 60038 21730
rect 79962 21728 79968 21730
rect 80032 21730 80090 21790
rect 99910 21730 99968 21790
rect 100032 21790 100038 21792
rect 80032 21728 80038 21730
rect 99962 21728 99968 21730
rect 100032 21730 100090 21790
rect 100032 21728 100038 21730
rect -33 21727 33 21728
rect 19967 21727 20033 21728
rect 39967 21727 40033 21728
rect 59967 21727 60033 21728
rect 79967 21727 80033 21728
rect 99967 21727 100033 21728
rect -33 17440 33 17441
rect 19967 17440 20033 17441
rect 39967 17440 40033 17441
rect 59967 17440 60033 17441
rect 79967 17440 80033 17441
rect 99967 17440 100033 17441
rect -38 17438 -32 17440
rect -90 17378 -32 17438
rect 32 17438 38 17440
rect 19962 17438 19968 17440
rect -38 17376 -32 17378
rect 32 17378 90 17438
rect 19910 17378 19968 17438
rect 20032 17438 20038 17440
rect 39962 17438 39968 17440
rect 32 17376 38 17378
rect 19962 17376 19968 17378
rect 20032 17378 20090 17438
rect 39910 17378 39968 17438
rect 40032 17438 40038 17440
rect 59962 17438 59968 17440
rect 20032 17376 20038 17378
rect 39962 17376 39968 17378
rect 40032 17378 40090 17438
rect 59910 17378 59968 17438
rect 60032 17438 60038 17440
rect 79962 17438 79968 17440
rect 40032 17376 40038 17378
rect 59962 17376 59968 17378
rect 60032 17378 60090 17438
rect 79910 17378 79968 17438
rect 80032 17438 80038 17440
rect 99962 17438 99968 17440
rect 60032 17376 60038 17378
rect 79962 17376 79968 17378
rect 80032 17378 80090 17438
rect 99910 17378 99968 17438
rect 100032 17438 100038 17440
rect 80032 17376 80038 17378
rect 99962 17376 99968 17378
rect 100032 17378 100090 17438
rect 100032 17376 100038 17378
rect -33 17375 33 17376
rect 19967 17375 20033 17376
rect 39967 17375 40033 17376
rect 59967 17375 60033 17376
rect 79967 17375 80033 17376
rect 99967 17375 100033 17376
rect -33 13088 33 13089
rect 19967 13088 20033 13089
rect 39967 13088 40033 13089
rect 59967 13088 60033 13089
rect 79967 13088 80033 13089
rect 99967 13088 100033 13089
rect -38 13086 -32 13088
rect -90 13026 -32 13086
rect 32 13086 38 13088
rect 19962 13086 19968 13088
rect -38 13024 -32 13026
rect 32 13026 90 13086
rect 19910 13026 19968 13086
rect 20032 13086 20038 13088
rect 39962 13086 39968 13088
rect 32 13024 38 13026
rect 19962 13024 19968 13026
rect 20032 13026 20090 13086
rect 39910 13026 39968 13086
rect 40032 13086 40038 13088
rect 59962 13086 59968 13088
rect 20032 13024 20038 13026
rect 39962 13024 39968 13026
rect 40032 13026 40090 13086
rect 59910 13026 59968 13086
rect 60032 13086 60038 13088
rect 79962 13086 79968 13088
rect 40032 13024 40038 13026
rect 59962 13024 59968 13026
rect 60032 13026 60090 13086
rect 79910 13026 79968 13086
rect 80032 13086 80038 13088
rect 99962 13086 99968 13088
rect 60032 13024 60038 13026
rect 79962 13024 79968 13026
rect 80032 13026 80090 13086
rect 99910 13026 99968 13086
rect 100032 13086 100038 13088
rect 80032 13024 80038 13026
rect 99962 13024 99968 13026
rect 100032 13026 100090 13086
rect 100032 13024 100038 13026
rect -33 13023 33 13024
rect 19967 13023 20033 13024
rect 39967 13023 40033 13024
rect 59967 13023 60033 13024
rect 79967 13023 80033 13024
rect 99967 13023 100033 13024
rect -33 8736 33 8737
rect 19967 8736 20033 8737
rect 39967 8736 40033 8737
rect 59967 8736 60033 8737
rect 79967 8736 80033 8737
rect 99967 8736 100033 8737
rect -38 8734 -32 8736
rect -90 8674 -32 8734
rect 32 8734 38 8736
rect 19962 8734 19968 8736
rect -38 8672 -32 8674
rect 32 8674 90 8734
rect 19910 8674 19968 8734
rect 20032 8734 20038 8736
rect 39962 8734 39968 8736
rect 32 8672 38 8674
rect 19962 8672 19968 8674
rect 20032 8674 20090 8734
rect 39910 8674 39968 8734
rect 40032 8734 40038 8736
rect 59962 8734 59968 8736
rect 20032 8672 20038 8674
rect 39962 8672 39968 8674
rect 40032 8674 40090 8734
rect 59910 8674 59968 8734
rect 60032 8734 60038 8736
rect 79962 8734 79968 8736
rect 40032 8672 40038 8674
rect 59962 8672 59968 8674
rect 60032 8674 60090 8734
rect 79910 8674 79968 8734
rect 80032 8734 80038 8736
rect 99962 8734 99968 8736
rect 60032 8672 60038 8674
rect 79962 8672 79968 8674
rect 80032 8674 80090 8734
rect 99910 8674 99968 8734
rect 100032 8734 100038 8736
rect 80032 8672 80038 8674
rect 99962 8672 99968 8674
rect 100032 8674 100090 8734
rect 100032 8672 100038 8674
rect -33 8671 33 8672
rect 19967 8671 20033 8672
rect 39967 8671 40033 8672
rect 59967 8671 60033 8672
rect 79967 8671 80033 8672
rect 99967 8671 100033 8672
rect -33 4384 33 4385
rect 19967 4384 20033 4385
rect 39967 4384 40033 4385
rect 59967 4384 60033 4385
rect 79967 4384 80033 4385
rect 99967 4384 100033 4385
rect -38 4382 -32 4384
rect -90 4322 -32 4382
rect 32 4382 38 4384
rect 19962 4382 19968 4384
rect -38 4320 -32 4322
rect 32 4322 90 4382
rect 19910 4322 19968 4382
rect 20032 4382 20038 4384
rect 39962 4382 39968 4384
rect 32 4320 38 4322
rect 19962 4320 19968 4322
rect 20032 4322 20090 4382
rect 39910 4322 39968 4382
rect 40032 4382 40038 4384
rect 59962 4382 59968 4384
rect 20032 4320 20038 4322
rect 39962 4320 39968 4322
rect 40032 4322 40090 4382
rect 59910 4322 59968 4382
rect 60032 4382 60038 4384
rect 79962 4382 79968 4384
rect 40032 4320 40038 4322
rect 59962 4320 59968 4322
rect 60032 4322 60090 4382
rect 79910 4322 79968 4382
rect 80032 4382 80038 4384
rect 99962 4382 99968 4384
rect 60032 4320 60038 4322
rect 79962 4320 79968 4322
rect 80032 4322 80090 4382
rect 99910 4322 99968 4382
rect 100032 4382 100038 4384
rect 80032 4320 80038 4322
rect 99962 4320 99968 4322
rect 100032 4322 100090 4382
rect 100032 4320 100038 4322
rect -33 4319 33 4320
rect 19967 4319 20033 4320
rect 39967 4319 40033 4320
rect 59967 4319 60033 4320
rect 79967 4319 80033 4320
rect 99967 4319 100033 4320
rect -33 32 33 33
rect 19967 32 20033 33
rect 39967 32 40033 33
rect 59967 32 60033 33
rect 79967 32 80033 33
rect 99967 32 100033 33
rect -38 30 -32 32
rect -90 -30 -32 30
rect 32 30 38 32
rect 19962 30 19968 32
rect -38 -32 -32 -30
rect 32 -30 90 30
rect 19910 -30 19968 30
rect 20032 30 20038 32
rect 39962 30 39968 32
rect 32 -32 38 -30
rect 19962 -32 19968 -30
rect 20032 -30 20090 30
rect 39910 -30 39968 30
rect 40032 30 40038 32
rect 59962 30 59968 32
rect 20032 -32 20038 -30
rect 39962 -32 39968 -30
rect 40032 -30 40090 30
rect 59910 -30 59968 30
rect 60032 30 60038 32
rect 79962 30 79968 32
rect 40032 -32 40038 -30
rect 59962 -32 59968 -30
rect 60032 -30 60090 30
rect 79910 -30 79968 30
rect 80032 30 80038 32
rect 99962 30 99968 32
rect 60032 -32 60038 -30
rect 79962 -32 79968 -30
rect 80032 -30 80090 30
rect 99910 -30 99968 30
rect 100032 30 100038 32
rect 80032 -32 80038 -30
rect 99962 -32 99968 -30
rect 100032 -30 100090 30
rect 100032 -32 100038 -30
rect -33 -33 33 -32
rect 19967 -33 20033 -32
rect 39967 -33 40033 -32
rect 59967 -33 60033 -32
rect 79967 -33 80033 -32
rect 99967 -33 100033 -32
<< via3 >>
rect -32 21788 32 21792
rect -32 21732 -28 21788
rect -28 21732 28 21788
rect 28 21732 32 21788
rect -32 21728 32 21732
rect 19968 21788 20032 21792
rect 19968 21732 19972 21788
rect 19972 21732 20028 21788
rect 20028 21732 20032 21788
rect 19968 21728 20032 21732
rect 39968 21788 40032 21792
rect 39968 21732 39972 21788
rect 39972 21732 40028 21788
rect 40028 21732 40032 21788
rect 39968 21728 40032 21732
rect 59968 21788 60032 21792
rect 59968 21732 59972 21788
rect 59972 21732 60028 21788
rect 60028 21732 60032 21788
rect 59968 21728 60032 21732
rect 79968 21788 80032 21792
rect 79968 21732 79972 21788
rect 79972 21732 80028 21788
rect 80028 21732 80032 21788
rect 79968 21728 80032 21732
rect 99968 21788 100032 21792
rect 99968 21732 99972 21788
rect 99972 21732 100028 21788
rect 100028 21732 100032 21788
rect 99968 21728 100032 21732
rect -32 17436 32 17440
rect -32 17380 -28 17436
rect -28 17380 28 17436
rect 28 17380 32 17436
rect -32 17376 32 17380
rect 19968 17436 20032 17440
rect 19968 17380 19972 17436
rect 19972 17380 20028 17436
rect 20028 17380 20032 17436
rect 19968 17376 20032 17380
rect 39968 17436 40032 17440
rect 39968 17380 39972 17436
rect 39972 17380 40028 17436
rect 40028 17380 40032 17436
rect 39968 17376 40032 17380
rect 59968 17436 60032 17440
rect 59968 17380 59972 17436
rect 59972 17380 60028 17436
rect 60028 17380 60032 17436
rect 59968 17376 60032 17380
rect 79968 17436 80032 17440
rect 79968 17380 79972 17436
rect 79972 17380 80028 17436
rect 80028 17380 80032 17436
rect 79968 17376 80032 17380
rect 99968 17436 100032 17440
rect 99968 17380 99972 17436
rect 99972 17380 100028 17436
rect 100028 17380 100032 17436
rect 99968 17376 100032 17380
rect -32 13084 32 13088
rect -32 13028 -28 13084
rect -28 13028 28 13084
rect 28 13028 32 13084
rect -32 13024 32 13028
rect 19968 13084 20032 13088
rect 19968 13028 19972 13084
rect 19972 13028 20028 13084
rect 20028 13028 20032 13084
rect 19968 13024 20032 13028
rect 39968 13084 40032 13088
rect 39968 13028 39972 13084
rect 39972 13028 40028 13084
rect 40028 13028 40032 13084
rect 39968 13024 40032 13028
rect 59968 13084 60032 13088
rect 59968 13028 59972 13084
rect 59972 13028 60028 13084
rect 60028 13028 60032 13084
rect 59968 13024 60032 13028
rect 79968 13084 80032 13088
rect 79968 13028 79972 13084
rect 79972 13028 80028 13084
rect 80028 13028 80032 13084
rect 79968 13024 80032 13028
rect 99968 13084 100032 13088
rect 99968 13028 99972 13084
rect 99972 13028 100028 13084
rect 100028 13028 100032 13084
rect 99968 13024 100032 13028
rect -32 8732 32 8736
rect -32 8676 -28 8732
rect -28 8676 28 8732
rect 28 8676 32 8732
rect -32 8672 32 8676
rect 19968 8732 20032 8736
rect 19968 8676 19972 8732
rect 19972 8676 20028 8732
rect 20028 8676 20032 8732
rect 19968 8672 20032 8676
rect 39968 8732 40032 8736
rect 39968 8676 39972 8732
rect 39972 8676 40028 8732
rect 40028 8676 40032 8732
rect 39968 8672 40032 8676
rect 59968 8732 60032 8736
rect 59968 8676 59972 8732
rect 59972 8676 60028 8732
rect 60028 8676 60032 8732
rect 59968 8672 60032 8676
rect 79968 8732 80032 8736
rect 79968 8676 79972 8732
rect 79972 8676 80028 8732
rect 80028 8676 80032 8732
rect 79968 8672 80032 8676
rect 99968 8732 100032 8736
rect 99968 8676 99972 8732
rect 99972 8676 100028 8732
rect 100028 8676 100032 8732
rect 99968 8672 100032 8676
rect -32 4380 32 4384
rect -32 4324 -28 4380
rect -28 4324 28 4380
rect 28 4324 32 4380
rect -32 4320 32 4324
rect 19968 4380 20032 4384
rect 19968 4324 19972 4380
rect 19972 4324 20028 4380
rect 20028 4324 20032 4380
rect 19968 4320 20032 4324
rect 39968 4380 40032 4384
rect 39968 4324 39972 4380
rect 39972 4324 40028 4380
rect 40028 4324 40032 4380
rect 39968 4320 40032 4324
rect 59968 4380 60032 4384
rect 59968 4324 59972 4380
rect 59972 4324 60028 4380
rect 60028 4324 60032 4380
rect 59968 4320 60032 4324
rect 79968 4380 80032 4384
rect 79968 4324 79972 4380
rect 79972 4324 80028 4380
rect 80028 4324 80032 4380
rect 79968 4320 80032 4324
rect 99968 4380 100032 4384
rect 99968 4324 99972 4380
rect 99972 4324 100028 4380
rect 100028 4324 100032 4380
rect 99968 4320 100032 4324
rect -32 28 32 32
rect -32 -28 -28 28
rect -28 -28 28 28
rect 28 -28 32 28
rect -32 -32 32 -28
rect 19968 28 20032 32
rect 19968 -28 19972 28
rect 19972 -28 20028 28
rect 20028 -28 20032 28
rect 19968 -32 20032 -28
rect 39968 28 40032 32
rect 39968 -28 39972 28
rect 39972 -28 40028 28
rect 40028 -28 40032 28
rect 39968 -32 40032 -28
rect 59968 28 60032 32
rect 59968 -28 59972 28
rect 59972 -28 60028 28
rect 60028 -28 60032 28
rect 59968 -32 60032 -28
rect 79968 28 80032 32
rect 79968 -28 79972 28
rect 79972 -28 80028 28
rect 80028 -28 80032 28
rect 79968 -32 80032 -28
rect 99968 28 100032 32
rect 99968 -28 99972 28
rect 99972 -28 100028 28
rect 100028 -28 100032 28
rect 99968 -32 100032 -28
<< metal4 >>
rect -160 22600 160 22920
rect -30 21793 30 22600
rect 19970 21793 20030 22790
rect 39970 21793 40030 22790
rect 59970 21793 60030 22790
rect 79970 21793 80030 22790
rect 99970 21793 100030 22790
rect -33 21792 33 21793
rect -33 21728 -32 21792
rect 32 21728 33 21792
rect -33 21727 33 21728
rect 19967 21792 20033 21793
rect 19967 21728 19968 21792
rect 20032 21728 20033 21792
rect 19967 21727 20033 21728
rect 39967 21792 40033 21793
rect 39967 21728 39968 21792
rect 40032 21728 40033 21792
rect 39967 21727 40033 21728
rect 59967 21792 60033 21793
rect 59967 21728 59968 21792
rect 60032 21728 60033 21792
rect 59967 21727 60033 21728
rect 79967 21792 80033 21793
rect 79967 21728 79968 21792
rect 80032 21728 80033 21792
rect 79967 21727 80033 21728
rect 99967 21792 100033 21793
rect 99967 21728 99968 21792
rect 100032 21728 100033 21792
rect 99967 21727 100033 21728
rect -30 17441 30 21727
rect 19970 17441 20030 21727
rect 39970 17441 40030 21727
rect 59970 17441 60030 21727
rect 79970 17441 80030 21727
rect 99970 17441 100030 21727
rect -33 17440 33 17441
rect -33 17376 -32 17440
rect 32 17376 33 17440
rect -33 17375 33 17376
rect 19967 17440 20033 17441
rect 19967 17376 19968 17440
rect 20032 17376 20033 17440
rect 19967 17375 20033 17376
rect 39967 17440 40033 17441
rect 39967 17376 39968 17440
rect 40032 17376 40033 17440
rect 39967 17375 40033 17376
rect 59967 17440 60033 17441
rect 59967 17376 59968 17440
rect 60032 17376 60033 17440
rect 59967 17375 60033 17376
rect 79967 17440 80033 17441
rect 79967 17376 79968 17440
rect 80032 17376 80033 17440
rect 79967 17375 80033 17376
rect 99967 17440 100033 17441
rect 99967 17376 99968 17440
rect 100032 17376 100033 17440
rect 99967 17375 100033 17376
rect -30 13089 30 17375
rect 19970 13089 20030 17375
rect 39970 13089 40030 17375
rect 59970 13089 60030 17375
rect 79970 13089 80030 17375
rect 99970 13089 100030 17375
rect -33 13088 33 13089
rect -33 13024 -32 13088
rect 32 13024 33 13088
rect -33 13023 33 13024
rect 19967 13088 20033 13089
rect 19967 13024 19968 13088
rect 20032 13024 20033 13088
rect 19967 13023 20033 13024
rect 39967 13088 40033 13089
rect 39967 13024 39968 13088
rect 40032 13024 40033 13088
rect 39967 13023 40033 13024
rect 59967 13088 60033 13089
rect 59967 13024 59968 13088
rect 60032 13024 60033 13088
rect 59967 13023 60033 13024
rect 79967 13088 80033 13089
rect 79967 13024 79968 13088
rect 80032 13024 80033 13088
rect 79967 13023 80033 13024
rect 99967 13088 100033 13089
rect 99967 13024 99968 13088
rect 100032 13024 100033 13088
rect 99967 13023 100033 13024
rect -30 8737 30 13023
rect 19970 8737 20030 13023
rect 39970 8737 40030 13023
rect 59970 8737 60030 13023
rect 79970 8737 80030 13023
rect 99970 8737 100030 13023
rect -33 8736 33 8737
rect -33 8672 -32 8736
rect 32 8672 33 8736
rect -33 8671 33 8672
rect 19967 8736 20033 8737
rect 19967 8672 19968 8736
rect 20032 8672 20033 8736
rect 19967 8671 20033 8672
rect 39967 8736 40033 8737
rect 39967 8672 39968 8736
rect 40032 8672 40033 8736
rect 39967 8671 40033 8672
rect 59967 8736 60033 8737
rect 59967 8672 59968 8736
rect 60032 8672 60033 8736
rect 59967 8671 60033 8672
rect 79967 8736 80033 8737
rect 79967 8672 79968 8736
rect 80032 8672 80033 8736
rect 79967 8671 80033 8672
rect 99967 8736 100033 8737
rect 99967 8672 99968 8736
rect 100032 8672 100033 8736
rect 99967 8671 100033 8672
rect -30 4385 30 8671
rect 19970 4385 20030 8671
rect 39970 4385 40030 8671
rect 59970 4385 60030 8671
rect 79970 4385 80030 8671
rect 99970 4385 100030 8671
rect -33 4384 33 4385
rect -33 4320 -32 4384
rect 32 4320 33 4384
rect -33 4319 33 4320
rect 19967 4384 20033 4385
rect 19967 4320 19968 4384
rect 20032 4320 20033 4384
rect 19967 4319 20033 4320
rect 39967 4384 40033 4385
rect 39967 4320 39968 4384
rect 40032 4320 40033 4384
rect 39967 4319 40033 4320
rect 59967 4384 60033 4385
rect 59967 4320 59968 4384
rect 60032 4320 60033 4384
rect 59967 4319 60033 4320
rect 79967 4384 80033 4385
rect 79967 4320 79968 4384
rect 80032 4320 80033 4384
rect 79967 4319 80033 4320
rect 99967 4384 100033 4385
rect 99967 4320 99968 4384
rect 100032 4320 100033 4384
rect 99967 4319 100033 4320
rect -30 33 30 4319
rect 19970 33 20030 4319
rect 39970 33 40030 4319
rect 59970 33 60030 4319
rect 79970 33 80030 4319
rect 99970 33 100030 4319
rect -33 32 33 33
rect -33 -32 -32 32
rect 32 -32 33 32
rect -33 -33 33 -32
rect 19967 32 20033 33
rect 19967 -32 19968 32
rect 20032 -32 20033 32
rect 19967 -33 20033 -32
rect 39967 32 40033 33
rect 39967 -32 39968 32
rect 40032 -32 40033 32
rect 39967 -33 40033 -32
rect 59967 32 60033 33
rect 59967 -32 59968 32
rect 60032 -32 60033 32
rect 59967 -33 60033 -32
rect 79967 32 80033 33
rect 79967 -32 79968 32
rect 80032 -32 80033 32
rect 79967 -33 80033 -32
rect 99967 32 100033 33
rect 99967 -32 99968 32
rect 100032 -32 100033 32
rect 99967 -33 100033 -32
rect -30 -1030 30 -33
rect 19970 -1030 20030 -33
rect 39970 -1030 40030 -33
rect 59970 -1030 60030 -33
rect 79970 -1030 80030 -33
rect 99970 -840 100030 -33
rect 99840 -1160 100160 -840
<< labels >>
flabel metal4 s -160 22600 160 22920 0 FreeSans 1920 0 0 0 pad0
port 0 nsew signal input
flabel metal4 s 99840 -1160 100160 -840 0 FreeSans 1920 0 0 0 pad1
port 1 nsew signal input
flabel metal1 s 9952 4304 10048 4400 0 FreeSans 448 0 0 0 tap0
port 2 nsew signal output
flabel metal1 s 29952 4304 30048 4400 0 FreeSans 448 0 0 0 tap1
port 3 nsew signal output
flabel metal1 s 69952 4304 70048 4400 0 FreeSans 448 0 0 0 tap2
port 4 nsew signal output
flabel metal1 s 89952 4304 90048 4400 0 FreeSans 448 0 0 0 tap3
port 5 nsew signal output
flabel metal1 s 9952 8656 10048 8752 0 FreeSans 448 0 0 0 tap4
port 6 nsew signal output
flabel metal1 s 29952 8656 30048 8752 0 FreeSans 448 0 0 0 tap5
port 7 nsew signal output
flabel metal1 s 69952 8656 70048 8752 0 FreeSans 448 0 0 0 tap6
port 8 nsew signal output
flabel metal1 s 89952 8656 90048 8752 0 FreeSans 448 0 0 0 tap7
port 9 nsew signal output
flabel metal1 s 9952 13008 10048 13104 0 FreeSans 448 0 0 0 tap8
port 10 nsew signal output
flabel metal1 s 29952 13008 30048 13104 0 FreeSans 448 0 0 0 tap9
port 11 nsew signal output
flabel metal1 s 69952 13008 70048 13104 0 FreeSans 448 0 0 0 tap10
port 12 nsew signal output
flabel metal1 s 89952 13008 90048 13104 0 FreeSans 448 0 0 0 tap11
port 13 nsew signal output
flabel metal1 s 9952 17360 10048 17456 0 FreeSans 448 0 0 0 tap12
port 14 nsew signal output
flabel metal1 s 29952 17360 30048 17456 0 FreeSans 448 0 0 0 tap13
port 15 nsew signal output
flabel metal1 s 69952 17360 70048 17456 0 FreeSans 448 0 0 0 tap14
port 16 nsew signal output
flabel metal1 s 89952 17360 90048 17456 0 FreeSans 448 0 0 0 tap15
port 17 nsew signal output
flabel metal4 s -30 -30 30 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction0
port 18 nsew signal bidirectional
flabel metal4 s -30 -30 30 30 0 FreeSans 480 0 0 0 VPWR_met4_6_junction0
port 19 nsew signal bidirectional
flabel metal4 s 19970 -30 20030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction1
port 20 nsew signal bidirectional
flabel metal4 s 19970 -30 20030 30 0 FreeSans 480 0 0 0 VPWR_met4_7_junction1
port 21 nsew signal bidirectional
flabel metal4 s 39970 -30 40030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction2
port 22 nsew signal bidirectional
flabel metal4 s 39970 -30 40030 30 0 FreeSans 480 0 0 0 VPWR_met4_8_junction2
port 23 nsew signal bidirectional
flabel metal4 s 59970 -30 60030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction3
port 24 nsew signal bidirectional
flabel metal4 s 59970 -30 60030 30 0 FreeSans 480 0 0 0 VPWR_met4_9_junction3
port 25 nsew signal bidirectional
flabel metal4 s 79970 -30 80030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction4
port 26 nsew signal bidirectional
flabel metal4 s 79970 -30 80030 30 0 FreeSans 480 0 0 0 VPWR_met4_10_junction4
port 27 nsew signal bidirectional
flabel metal4 s 99970 -30 100030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction5
port 28 nsew signal bidirectional
flabel metal4 s 99970 -30 100030 30 0 FreeSans 480 0 0 0 VPWR_met4_11_junction5
port 29 nsew signal bidirectional
flabel metal4 s -30 4322 30 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction6
port 30 nsew signal bidirectional
flabel metal4 s -30 4322 30 4382 0 FreeSans 480 0 0 0 VPWR_met4_6_junction6
port 31 nsew signal bidirectional
flabel metal4 s 19970 4322 20030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction7
port 32 nsew signal bidirectional
flabel metal4 s 19970 4322 20030 4382 0 FreeSans 480 0 0 0 VPWR_met4_7_junction7
port 33 nsew signal bidirectional
flabel metal4 s 39970 4322 40030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction8
port 34 nsew signal bidirectional
flabel metal4 s 39970 4322 40030 4382 0 FreeSans 480 0 0 0 VPWR_met4_8_junction8
port 35 nsew signal bidirectional
flabel metal4 s 59970 4322 60030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction9
port 36 nsew signal bidirectional
flabel metal4 s 59970 4322 60030 4382 0 FreeSans 480 0 0 0 VPWR_met4_9_junction9
port 37 nsew signal bidirectional
flabel metal4 s 79970 4322 80030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction10
port 38 nsew signal bidirectional
flabel metal4 s 79970 4322 80030 4382 0 FreeSans 480 0 0 0 VPWR_met4_10_junction10
port 39 nsew signal bidirectional
flabel metal4 s 99970 4322 100030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction11
port 40 nsew signal bidirectional
flabel metal4 s 99970 4322 100030 4382 0 FreeSans 480 0 0 0 VPWR_met4_11_junction11
port 41 nsew signal bidirectional
flabel metal4 s -30 8674 30 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction12
port 42 nsew signal bidirectional
flabel metal4 s -30 8674 30 8734 0 FreeSans 480 0 0 0 VPWR_met4_6_junction12
port 43 nsew signal bidirectional
flabel metal4 s 19970 8674 20030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction13
port 44 nsew signal bidirectional
flabel metal4 s 19970 8674 20030 8734 0 FreeSans 480 0 0 0 VPWR_met4_7_junction13
port 45 nsew signal bidirectional
flabel metal4 s 39970 8674 40030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction14
port 46 nsew signal bidirectional
flabel metal4 s 39970 8674 40030 8734 0 FreeSans 480 0 0 0 VPWR_met4_8_junction14
port 47 nsew signal bidirectional
flabel metal4 s 59970 8674 60030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction15
port 48 nsew signal bidirectional
flabel metal4 s 59970 8674 60030 8734 0 FreeSans 480 0 0 0 VPWR_met4_9_junction15
port 49 nsew signal bidirectional
flabel metal4 s 79970 8674 80030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction16
port 50 nsew signal bidirectional
flabel metal4 s 79970 8674 80030 8734 0 FreeSans 480 0 0 0 VPWR_met4_10_junction16
port 51 nsew signal bidirectional
flabel metal4 s 99970 8674 100030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction17
port 52 nsew signal bidirectional
flabel metal4 s 99970 8674 100030 8734 0 FreeSans 480 0 0 0 VPWR_met4_11_junction17
port 53 nsew signal bidirectional
flabel metal4 s -30 13026 30 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction18
port 54 nsew signal bidirectional
flabel metal4 s -30 13026 30 13086 0 FreeSans 480 0 0 0 VPWR_met4_6_junction18
port 55 nsew signal bidirectional
flabel metal4 s 19970 13026 20030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction19
port 56 nsew signal bidirectional
flabel metal4 s 19970 13026 20030 13086 0 FreeSans 480 0 0 0 VPWR_met4_7_junction19
port 57 nsew signal bidirectional
flabel metal4 s 39970 13026 40030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction20
port 58 nsew signal bidirectional
flabel metal4 s 39970 13026 40030 13086 0 FreeSans 480 0 0 0 VPWR_met4_8_junction20
port 59 nsew signal bidirectional
flabel metal4 s 59970 13026 60030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction21
port 60 nsew signal bidirectional
flabel metal4 s 59970 13026 60030 13086 0 FreeSans 480 0 0 0 VPWR_met4_9_junction21
port 61 nsew signal bidirectional
flabel metal4 s 79970 13026 80030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction22
port 62 nsew signal bidirectional
flabel metal4 s 79970 13026 80030 13086 0 FreeSans 480 0 0 0 VPWR_met4_10_junction22
port 63 nsew signal bidirectional
flabel metal4 s 99970 13026 100030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction23
port 64 nsew signal bidirectional
flabel metal4 s 99970 13026 100030 13086 0 FreeSans 480 0 0 0 VPWR_met4_11_junction23
port 65 nsew signal bidirectional
flabel metal4 s -30 17378 30 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction24
port 66 nsew signal bidirectional
flabel metal4 s -30 17378 30 17438 0 FreeSans 480 0 0 0 VPWR_met4_6_junction24
port 67 nsew signal bidirectional
flabel metal4 s 19970 17378 20030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction25
port 68 nsew signal bidirectional
flabel metal4 s 19970 17378 20030 17438 0 FreeSans 480 0 0 0 VPWR_met4_7_junction25
port 69 nsew signal bidirectional
flabel metal4 s 39970 17378 40030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction26
port 70 nsew signal bidirectional
flabel metal4 s 39970 17378 40030 17438 0 FreeSans 480 0 0 0 VPWR_met4_8_junction26
port 71 nsew signal bidirectional
flabel metal4 s 59970 17378 60030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction27
port 72 nsew signal bidirectional
flabel metal4 s 59970 17378 60030 17438 0 FreeSans 480 0 0 0 VPWR_met4_9_junction27
port 73 nsew signal bidirectional
flabel metal4 s 79970 17378 80030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction28
port 74 nsew signal bidirectional
flabel metal4 s 79970 17378 80030 17438 0 FreeSans 480 0 0 0 VPWR_met4_10_junction28
port 75 nsew signal bidirectional
flabel metal4 s 99970 17378 100030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction29
port 76 nsew signal bidirectional
flabel metal4 s 99970 17378 100030 17438 0 FreeSans 480 0 0 0 VPWR_met4_11_junction29
port 77 nsew signal bidirectional
flabel metal4 s -30 21730 30 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction30
port 78 nsew signal bidirectional
flabel metal4 s -30 21730 30 21790 0 FreeSans 480 0 0 0 VPWR_met4_6_junction30
port 79 nsew signal bidirectional
flabel metal4 s 19970 21730 20030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction31
port 80 nsew signal bidirectional
flabel metal4 s 19970 21730 20030 21790 0 FreeSans 480 0 0 0 VPWR_met4_7_junction31
port 81 nsew signal bidirectional
flabel metal4 s 39970 21730 40030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction32
port 82 nsew signal bidirectional
flabel metal4 s 39970 21730 40030 21790 0 FreeSans 480 0 0 0 VPWR_met4_8_junction32
port 83 nsew signal bidirectional
flabel metal4 s 59970 21730 60030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction33
port 84 nsew signal bidirectional
flabel metal4 s 59970 21730 60030 21790 0 FreeSans 480 0 0 0 VPWR_met4_9_junction33
port 85 nsew signal bidirectional
flabel metal4 s 79970 21730 80030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction34
port 86 nsew signal bidirectional
flabel metal4 s 79970 21730 80030 21790 0 FreeSans 480 0 0 0 VPWR_met4_10_junction34
port 87 nsew signal bidirectional
flabel metal4 s 99970 21730 100030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction35
port 88 nsew signal bidirectional
flabel metal4 s 99970 21730 100030 21790 0 FreeSans 480 0 0 0 VPWR_met4_11_junction35
port 89 nsew signal bidirectional
rlabel metal1 1000 0 1000 0 0 VPWR_met1_0
rlabel metal1 1000 4352 1000 4352 0 VPWR_met1_1
rlabel metal1 1000 8704 1000 8704 0 VPWR_met1_2
rlabel metal1 1000 13056 1000 13056 0 VPWR_met1_3
rlabel metal1 1000 17408 1000 17408 0 VPWR_met1_4
rlabel metal1 1000 21760 1000 21760 0 VPWR_met1_5
rlabel metal4 0 -500 0 -500 0 VPWR_met4_6
rlabel metal4 20000 -500 20000 -500 0 VPWR_met4_7
rlabel metal4 40000 -500 40000 -500 0 VPWR_met4_8
rlabel metal4 60000 -500 60000 -500 0 VPWR_met4_9
rlabel metal4 80000 -500 80000 -500 0 VPWR_met4_10
rlabel metal4 100000 -500 100000 -500 0 VPWR_met4_11
<< properties >>
string FIXED_BBOX -1160 -2160 101160 23920
string generator ipmor draw
<< end >>
