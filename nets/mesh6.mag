magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect -48 21786 600048 21808
rect -48 21734 -26 21786
rect 26 21734 119974 21786
rect 120026 21734 239974 21786
rect 240026 21734 359974 21786
rect 360026 21734 479974 21786
rect 480026 21734 599974 21786
rect 600026 21734 600048 21786
rect -48 21712 600048 21734
rect -48 17434 600048 17456
rect -48 17382 -26 17434
rect 26 17382 119974 17434
rect 120026 17382 239974 17434
rect 240026 17382 359974 17434
rect 360026 17382 479974 17434
rect 480026 17382 599974 17434
rect 600026 17382 600048 17434
rect -48 17360 600048 17382
rect -48 13082 600048 13104
rect -48 13030 -26 13082
rect 26 13030 119974 13082
rect 120026 13030 239974 13082
rect 240026 13030 359974 13082
rect 360026 13030 479974 13082
rect 480026 13030 599974 13082
rect 600026 13030 600048 13082
rect -48 13008 600048 13030
rect -48 8730 600048 8752
rect -48 8678 -26 8730
rect 26 8678 119974 8730
rect 120026 8678 239974 8730
rect 240026 8678 359974 8730
rect 360026 8678 479974 8730
rect 480026 8678 599974 8730
rect 600026 8678 600048 8730
rect -48 8656 600048 8678
rect -48 4378 600048 4400
rect -48 4326 -26 4378
rect 26 4326 119974 4378
rect 120026 4326 239974 4378
rect 240026 4326 359974 4378
rect 360026 4326 479974 4378
rect 480026 4326 599974 4378
rect 600026 4326 600048 4378
rect -48 4304 600048 4326
rect -48 26 600048 48
rect -48 -26 -26 26
rect 26 -26 119974 26
rect 120026 -26 239974 26
rect 240026 -26 359974 26
rect 360026 -26 479974 26
rect 480026 -26 599974 26
rect 600026 -26 600048 26
rect -48 -48 600048 -26
<< via1 >>
rect -26 21734 26 21786
rect 119974 21734 120026 21786
rect 239974 21734 240026 21786
rect 359974 21734 360026 21786
rect 479974 21734 480026 21786
rect 599974 21734 600026 21786
rect -26 17382 26 17434
rect 119974 17382 120026 17434
rect 239974 17382 240026 17434
rect 359974 17382 360026 17434
rect 479974 17382 480026 17434
rect 599974 17382 600026 17434
rect -26 13030 26 13082
rect 119974 13030 120026 13082
rect 239974 13030 240026 13082
rect 359974 13030 360026 13082
rect 479974 13030 480026 13082
rect 599974 13030 600026 13082
rect -26 8678 26 8730
rect 119974 8678 120026 8730
rect 239974 8678 240026 8730
rect 359974 8678 360026 8730
rect 479974 8678 480026 8730
rect 599974 8678 600026 8730
rect -26 4326 26 4378
rect 119974 4326 120026 4378
rect 239974 4326 240026 4378
rect 359974 4326 360026 4378
rect 479974 4326 480026 4378
rect 599974 4326 600026 4378
rect -26 -26 26 26
rect 119974 -26 120026 26
rect 239974 -26 240026 26
rect 359974 -26 360026 26
rect 479974 -26 480026 26
rect 599974 -26 600026 26
<< metal2 >>
rect -28 21788 28 21797
rect -28 21723 28 21732
rect 119972 21788 120028 21797
rect 119972 21723 120028 21732
rect 239972 21788 240028 21797
rect 239972 21723 240028 21732
rect 359972 21788 360028 21797
rect 359972 21723 360028 21732
rect 479972 21788 480028 21797
rect 479972 21723 480028 21732
rect 599972 21788 600028 21797
rect 599972 21723 600028 21732
rect -28 17436 28 17445
rect -28 17371 28 17380
rect 119972 17436 120028 17445
rect 119972 17371 120028 17380
rect 239972 17436 240028 17445
rect 239972 17371 240028 17380
rect 359972 17436 360028 17445
rect 359972 17371 360028 17380
rect 479972 17436 480028 17445
rect 479972 17371 480028 17380
rect 599972 17436 600028 17445
rect 599972 17371 600028 17380
rect -28 13084 28 13093
rect -28 13019 28 13028
rect 119972 13084 120028 13093
rect 119972 13019 120028 13028
rect 239972 13084 240028 13093
rect 239972 13019 240028 13028
rect 359972 13084 360028 13093
rect 359972 13019 360028 13028
rect 479972 13084 480028 13093
rect 479972 13019 480028 13028
rect 599972 13084 600028 13093
rect 599972 13019 600028 13028
rect -28 8732 28 8741
rect -28 8667 28 8676
rect 119972 8732 120028 8741
rect 119972 8667 120028 8676
rect 239972 8732 240028 8741
rect 239972 8667 240028 8676
rect 359972 8732 360028 8741
rect 359972 8667 360028 8676
rect 479972 8732 480028 8741
rect 479972 8667 480028 8676
rect 599972 8732 600028 8741
rect 599972 8667 600028 8676
rect -28 4380 28 4389
rect -28 4315 28 4324
rect 119972 4380 120028 4389
rect 119972 4315 120028 4324
rect 239972 4380 240028 4389
rect 239972 4315 240028 4324
rect 359972 4380 360028 4389
rect 359972 4315 360028 4324
rect 479972 4380 480028 4389
rect 479972 4315 480028 4324
rect 599972 4380 600028 4389
rect 599972 4315 600028 4324
rect -28 28 28 37
rect -28 -37 28 -28
rect 119972 28 120028 37
rect 119972 -37 120028 -28
rect 239972 28 240028 37
rect 239972 -37 240028 -28
rect 359972 28 360028 37
rect 359972 -37 360028 -28
rect 479972 28 480028 37
rect 479972 -37 480028 -28
rect 599972 28 600028 37
rect 599972 -37 600028 -28
<< via2 >>
rect -28 21786 28 21788
rect -28 21734 -26 21786
rect -26 21734 26 21786
rect 26 21734 28 21786
rect -28 21732 28 21734
rect 119972 21786 120028 21788
rect 119972 21734 119974 21786
rect 119974 21734 120026 21786
rect 120026 21734 120028 21786
rect 119972 21732 120028 21734
rect 239972 21786 240028 21788
rect 239972 21734 239974 21786
rect 239974 21734 240026 21786
rect 240026 21734 240028 21786
rect 239972 21732 240028 21734
rect 359972 21786 360028 21788
rect 359972 21734 359974 21786
rect 359974 21734 360026 21786
rect 360026 21734 360028 21786
rect 359972 21732 360028 21734
rect 479972 21786 480028 21788
rect 479972 21734 479974 21786
rect 479974 21734 480026 21786
rect 480026 21734 480028 21786
rect 479972 21732 480028 21734
rect 599972 21786 600028 21788
rect 599972 21734 599974 21786
rect 599974 21734 600026 21786
rect 600026 21734 600028 21786
rect 599972 21732 600028 21734
rect -28 17434 28 17436
rect -28 17382 -26 17434
rect -26 17382 26 17434
rect 26 17382 28 17434
rect -28 17380 28 17382
rect 119972 17434 120028 17436
rect 119972 17382 119974 17434
rect 119974 17382 120026 17434
rect 120026 17382 120028 17434
rect 119972 17380 120028 17382
rect 239972 17434 240028 17436
rect 239972 17382 239974 17434
rect 239974 17382 240026 17434
rect 240026 17382 240028 17434
rect 239972 17380 240028 17382
rect 359972 17434 360028 17436
rect 359972 17382 359974 17434
rect 359974 17382 360026 17434
rect 360026 17382 360028 17434
rect 359972 17380 360028 17382
rect 479972 17434 480028 17436
rect 479972 17382 479974 17434
rect 479974 17382 480026 17434
rect 480026 17382 480028 17434
rect 479972 17380 480028 17382
rect 599972 17434 600028 17436
rect 599972 17382 599974 17434
rect 599974 17382 600026 17434
rect 600026 17382 600028 17434
rect 599972 17380 600028 17382
rect -28 13082 28 13084
rect -28 13030 -26 13082
rect -26 13030 26 13082
rect 26 13030 28 13082
rect -28 13028 28 13030
rect 119972 13082 120028 13084
rect 119972 13030 119974 13082
rect 119974 13030 120026 13082
rect 120026 13030 120028 13082
rect 119972 13028 120028 13030
rect 239972 13082 240028 13084
rect 239972 13030 239974 13082
rect 239974 13030 240026 13082
rect 240026 13030 240028 13082
rect 239972 13028 240028 13030
rect 359972 13082 360028 13084
rect 359972 13030 359974 13082
rect 359974 13030 360026 13082
rect 360026 13030 360028 13082
rect 359972 13028 360028 13030
rect 479972 13082 480028 13084
rect 479972 13030 479974 13082
rect 479974 13030 480026 13082
rect 480026 13030 480028 13082
rect 479972 13028 480028 13030
rect 599972 13082 600028 13084
rect 599972 13030 599974 13082
rect 599974 13030 600026 13082
rect 600026 13030 600028 13082
rect 599972 13028 600028 13030
rect -28 8730 28 8732
rect -28 8678 -26 8730
rect -26 8678 26 8730
rect 26 8678 28 8730
rect -28 8676 28 8678
rect 119972 8730 120028 8732
rect 119972 8678 119974 8730
rect 119974 8678 120026 8730
rect 120026 8678 120028 8730
rect 119972 8676 120028 8678
rect 239972 8730 240028 8732
rect 239972 8678 239974 8730
rect 239974 8678 240026 8730
rect 240026 8678 240028 8730
rect 239972 8676 240028 8678
rect 359972 8730 360028 8732
rect 359972 8678 359974 8730
rect 359974 8678 360026 8730
rect 360026 8678 360028 8730
rect 359972 8676 360028 8678
rect 479972 8730 480028 8732
rect 479972 8678 479974 8730
rect 479974 8678 480026 8730
rect 480026 8678 480028 8730
rect 479972 8676 480028 8678
rect 599972 8730 600028 8732
rect 599972 8678 599974 8730
rect 599974 8678 600026 8730
rect 600026 8678 600028 8730
rect 599972 8676 600028 8678
rect -28 4378 28 4380
rect -28 4326 -26 4378
rect -26 4326 26 4378
rect 26 4326 28 4378
rect -28 4324 28 4326
rect 119972 4378 120028 4380
rect 119972 4326 119974 4378
rect 119974 4326 120026 4378
rect 120026 4326 120028 4378
rect 119972 4324 120028 4326
rect 239972 4378 240028 4380
rect 239972 4326 239974 4378
rect 239974 4326 240026 4378
rect 240026 4326 240028 4378
rect 239972 4324 240028 4326
rect 359972 4378 360028 4380
rect 359972 4326 359974 4378
rect 359974 4326 360026 4378
rect 360026 4326 360028 4378
rect 359972 4324 360028 4326
rect 479972 4378 480028 4380
rect 479972 4326 479974 4378
rect 479974 4326 480026 4378
rect 480026 4326 480028 4378
rect 479972 4324 480028 4326
rect 599972 4378 600028 4380
rect 599972 4326 599974 4378
rect 599974 4326 600026 4378
rect 600026 4326 600028 4378
rect 599972 4324 600028 4326
rect -28 26 28 28
rect -28 -26 -26 26
rect -26 -26 26 26
rect 26 -26 28 26
rect -28 -28 28 -26
rect 119972 26 120028 28
rect 119972 -26 119974 26
rect 119974 -26 120026 26
rect 120026 -26 120028 26
rect 119972 -28 120028 -26
rect 239972 26 240028 28
rect 239972 -26 239974 26
rect 239974 -26 240026 26
rect 240026 -26 240028 26
rect 239972 -28 240028 -26
rect 359972 26 360028 28
rect 359972 -26 359974 26
rect 359974 -26 360026 26
rect 360026 -26 360028 26
rect 359972 -28 360028 -26
rect 479972 26 480028 28
rect 479972 -26 479974 26
rect 479974 -26 480026 26
rect 480026 -26 480028 26
rect 479972 -28 480028 -26
rect 599972 26 600028 28
rect 599972 -26 599974 26
rect 599974 -26 600026 26
rect 600026 -26 600028 26
rect 599972 -28 600028 -26
<< metal3 >>
rect -33 21792 33 21793
rect 119967 21792 120033 21793
rect 239967 21792 240033 21793
rect 359967 21792 360033 21793
rect 479967 21792 480033 21793
rect 599967 21792 600033 21793
rect -38 21790 -32 21792
rect -90 21730 -32 21790
rect 32 21790 38 21792
rect 119962 21790 119968 21792
rect -38 21728 -32 21730
rect 32 21730 90 21790
rect 119910 21730 119968 21790
rect 120032 21790 120038 21792
rect 239962 21790 239968 21792
rect 32 21728 38 21730
rect 119962 21728 119968 21730
rect 120032 21730 120090 21790
rect 239910 21730 239968 21790
rect 240032 21790 240038 21792
rect 359962 21790 359968 21792
rect 120032 21728 120038 21730
rect 239962 21728 239968 21730
rect 240032 21730 240090 21790
rect 359910 21730 359968 21790
rect 360032 21790 360038 21792
rect 479962 21790 479968 21792
rect 240032 21728 240038 21730
rect 359962 21728 359968 21730
rect 360032 21730 360090 21790
rect 479910 21730 479968 21790
rect 480032 21790 480038 21792
rect 599962 21790 599968 21792
rect 360032 21728 360038 21730
rect 479962 21728 479968 21730
rect 480032 21730 480090 21790
rect 599910 21730 599968 21790
rect 600032 21790 600038 21792
rect 480032 21728 480038 21730
rect 599962 21728 599968 21730
rect 600032 21730 600090 21790
rect 600032 21728 600038 21730
rect -33 21727 33 21728
rect 119967 21727 120033 21728
rect 239967 21727 240033 21728
rect 359967 21727 360033 21728
rect 479967 21727 480033 21728
rect 599967 21727 600033 21728
rect -33 17440 33 17441
rect 119967 17440 120033 17441
rect 239967 17440 240033 17441
rect 359967 17440 360033 17441
rect 479967 17440 480033 17441
rect 599967 17440 600033 17441
rect -38 17438 -32 17440
rect -90 17378 -32 17438
rect 32 17438 38 17440
rect 119962 17438 119968 17440
rect -38 17376 -32 17378
rect 32 17378 90 17438
rect 119910 17378 119968 17438
rect 120032 17438 120038 17440
rect 239962 17438 239968 17440
rect 32 17376 38 17378
rect 119962 17376 119968 17378
rect 120032 17378 120090 17438
rect 239910 17378 239968 17438
rect 240032 17438 240038 17440
rect 359962 17438 359968 17440
rect 120032 17376 120038 17378
rect 239962 17376 239968 17378
rect 240032 17378 240090 17438
rect 359910 17378 359968 17438
rect 360032 17438 360038 17440
rect 479962 17438 479968 17440
rect 240032 17376 240038 17378
rect 359962 17376 359968 17378
rect 360032 17378 360090 17438
rect 479910 17378 479968 17438
rect 480032 17438 480038 17440
rect 599962 17438 599968 17440
rect 360032 17376 360038 17378
rect 479962 17376 479968 17378
rect 480032 17378 480090 17438
rect 599910 17378 599968 17438
rect 600032 17438 600038 17440
rect 480032 17376 480038 17378
rect 599962 17376 599968 17378
rect 600032 17378 600090 17438
rect 600032 17376 600038 17378
rect -33 17375 33 17376
rect 119967 17375 120033 17376
rect 239967 17375 240033 17376
rect 359967 17375 360033 17376
rect 479967 17375 480033 17376
rect 599967 17375 600033 17376
rect -33 13088 33 13089
rect 119967 13088 120033 13089
rect 239967 13088 240033 13089
rect 359967 13088 360033 13089
rect 479967 13088 480033 13089
rect 599967 13088 600033 13089
rect -38 13086 -32 13088
rect -90 13026 -32 13086
rect 32 13086 38 13088
rect 119962 13086 119968 13088
rect -38 13024 -32 13026
rect 32 13026 90 13086
rect 119910 13026 119968 13086
rect 120032 13086 120038 13088
rect 239962 13086 239968 13088
rect 32 13024 38 13026
rect 119962 13024 119968 13026
rect 120032 13026 120090 13086
rect 239910 13026 239968 13086
rect 240032 13086 240038 13088
rect 359962 13086 359968 13088
rect 120032 13024 120038 13026
rect 239962 13024 239968 13026
rect 240032 13026 240090 13086
rect 359910 13026 359968 13086
rect 360032 13086 360038 13088
rect 479962 13086 479968 13088
rect 240032 13024 240038 13026
rect 359962 13024 359968 13026
rect 360032 13026 360090 13086
rect 479910 13026 479968 13086
rect 480032 13086 480038 13088
rect 599962 13086 599968 13088
rect 360032 13024 360038 13026
rect 479962 13024 479968 13026
rect 480032 13026 480090 13086
rect 599910 13026 599968 13086
rect 600032 13086 600038 13088
rect 480032 13024 480038 13026
rect 599962 13024 599968 13026
rect 600032 13026 600090 13086
rect 600032 13024 600038 13026
rect -33 13023 33 13024
rect 119967 13023 120033 13024
rect 239967 13023 240033 13024
rect 359967 13023 360033 13024
rect 479967 13023 480033 13024
rect 599967 13023 600033 13024
rect -33 8736 33 8737
rect 119967 8736 120033 8737
rect 239967 8736 240033 8737
rect 359967 8736 360033 8737
rect 479967 8736 480033 8737
rect 599967 8736 600033 8737
rect -38 8734 -32 8736
rect -90 8674 -32 8734
rect 32 8734 38 8736
rect 119962 8734 119968 8736
rect -38 8672 -32 8674
rect 32 8674 90 8734
rect 119910 8674 119968 8734
rect 120032 8734 120038 8736
rect 239962 8734 239968 8736
rect 32 8672 38 8674
rect 119962 8672 119968 8674
rect 120032 8674 120090 8734
rect 239910 8674 239968 8734
rect 240032 8734 240038 8736
rect 359962 8734 359968 8736
rect 120032 8672 120038 8674
rect 239962 8672 239968 8674
rect 240032 8674 240090 8734
rect 359910 8674 359968 8734
rect 360032 8734 360038 8736
rect 479962 8734 479968 8736
rect 240032 8672 240038 8674
rect 359962 8672 359968 8674
rect 360032 8674 360090 8734
rect 479910 8674 479968 8734
rect 480032 8734 480038 8736
rect 599962 8734 599968 8736
rect 360032 8672 360038 8674
rect 479962 8672 479968 8674
rect 480032 8674 480090 8734
rect 599910 8674 599968 8734
rect 600032 8734 600038 8736
rect 480032 8672 480038 8674
rect 599962 8672 599968 8674
rect 600032 8674 600090 8734
rect 600032 8672 600038 8674
rect -33 8671 33 8672
rect 119967 8671 120033 8672
rect 239967 8671 240033 8672
rect 359967 8671 360033 8672
rect 479967 8671 480033 8672
rect 599967 8671 600033 8672
rect -33 4384 33 4385
rect 119967 4384 120033 4385
rect 239967 4384 240033 4385
rect 359967 4384 360033 4385
rect 479967 4384 480033 4385
rect 599967 4384 600033 4385
rect -38 4382 -32 4384
rect -90 4322 -32 4382
rect 32 4382 38 4384
rect 119962 4382 119968 4384
rect -38 4320 -32 4322
rect 32 4322 90 4382
rect 119910 4322 119968 4382
rect 120032 4382 120038 4384
rect 239962 4382 239968 4384
rect 32 4320 38 4322
rect 119962 4320 119968 4322
rect 120032 4322 120090 4382
rect 239910 4322 239968 4382
rect 240032 4382 240038 4384
rect 359962 4382 359968 4384
rect 120032 4320 120038 4322
rect 239962 4320 239968 4322
rect 240032 4322 240090 4382
rect 359910 4322 359968 4382
rect 360032 4382 360038 4384
rect 479962 4382 479968 4384
rect 240032 4320 240038 4322
rect 359962 4320 359968 4322
rect 360032 4322 360090 4382
rect 479910 4322 479968 4382
rect 480032 4382 480038 4384
rect 599962 4382 599968 4384
rect 360032 4320 360038 4322
rect 479962 4320 479968 4322
rect 480032 4322 480090 4382
rect 599910 4322 599968 4382
rect 600032 4382 600038 4384
rect 480032 4320 480038 4322
rect 599962 4320 599968 4322
rect 600032 4322 600090 4382
rect 600032 4320 600038 4322
rect -33 4319 33 4320
rect 119967 4319 120033 4320
rect 239967 4319 240033 4320
rect 359967 4319 360033 4320
rect 479967 4319 480033 4320
rect 599967 4319 600033 4320
rect -33 32 33 33
rect 119967 32 120033 33
rect 239967 32 240033 33
rect 359967 32 360033 33
rect 479967 32 480033 33
rect 599967 32 600033 33
rect -38 30 -32 32
rect -90 -30 -32 30
rect 32 30 38 32
rect 119962 30 119968 32
rect -38 -32 -32 -30
rect 32 -30 90 30
rect 119910 -30 119968 30
rect 120032 30 120038 32
rect 239962 30 239968 32
rect 32 -32 38 -30
rect 119962 -32 119968 -30
rect 120032 -30 120090 30
rect 239910 -30 239968 30
rect 240032 30 240038 32
rect 359962 30 359968 32
rect 120032 -32 120038 -30
rect 239962 -32 239968 -30
rect 240032 -30 240090 30
rect 359910 -30 359968 30
rect 360032 30 360038 32
rect 479962 30 479968 32
rect 240032 -32 240038 -30
rect 359962 -32 359968 -30
rect 360032 -30 360090 30
rect 479910 -30 479968 30
rect 480032 30 480038 32
rect 599962 30 599968 32
rect 360032 -32 360038 -30
rect 479962 -32 479968 -30
rect 480032 -30 480090 30
rect 599910 -30 599968 30
rect 600032 30 600038 32
rect 480032 -32 480038 -30
rect 599962 -32 599968 -30
rect 600032 -30 600090 30
rect 600032 -32 600038 -30
rect -33 -33 33 -32
rect 119967 -33 120033 -32
rect 239967 -33 240033 -32
rect 359967 -33 360033 -32
rect 479967 -33 480033 -32
rect 599967 -33 600033 -32
<< via3 >>
rect -32 21788 32 21792
rect -32 21732 -28 21788
rect -28 21732 28 21788
rect 28 21732 32 21788
rect -32 21728 32 21732
rect 119968 21788 120032 21792
rect 119968 21732 119972 21788
rect 119972 21732 120028 21788
rect 120028 21732 120032 21788
rect 119968 21728 120032 21732
rect 239968 21788 240032 21792
rect 239968 21732 239972 21788
rect 239972 21732 240028 21788
rect 240028 21732 240032 21788
rect 239968 21728 240032 21732
rect 359968 21788 360032 21792
rect 359968 21732 359972 21788
rect 359972 21732 360028 21788
rect 360028 21732 360032 21788
rect 359968 21728 360032 21732
rect 479968 21788 480032 21792
rect 479968 21732 479972 21788
rect 479972 21732 480028 21788
rect 480028 21732 480032 21788
rect 479968 21728 480032 21732
rect 599968 21788 600032 21792
rect 599968 21732 599972 21788
rect 599972 21732 600028 21788
rect 600028 21732 600032 21788
rect 599968 21728 600032 21732
rect -32 17436 32 17440
rect -32 17380 -28 17436
rect -28 17380 28 17436
rect 28 17380 32 17436
rect -32 17376 32 17380
rect 119968 17436 120032 17440
rect 119968 17380 119972 17436
rect 119972 17380 120028 17436
rect 120028 17380 120032 17436
rect 119968 17376 120032 17380
rect 239968 17436 240032 17440
rect 239968 17380 239972 17436
rect 239972 17380 240028 17436
rect 240028 17380 240032 17436
rect 239968 17376 240032 17380
rect 359968 17436 360032 17440
rect 359968 17380 359972 17436
rect 359972 17380 360028 17436
rect 360028 17380 360032 17436
rect 359968 17376 360032 17380
rect 479968 17436 480032 17440
rect 479968 17380 479972 17436
rect 479972 17380 480028 17436
rect 480028 17380 480032 17436
rect 479968 17376 480032 17380
rect 599968 17436 600032 17440
rect 599968 17380 599972 17436
rect 599972 17380 600028 17436
rect 600028 17380 600032 17436
rect 599968 17376 600032 17380
rect -32 13084 32 13088
rect -32 13028 -28 13084
rect -28 13028 28 13084
rect 28 13028 32 13084
rect -32 13024 32 13028
rect 119968 13084 120032 13088
rect 119968 13028 119972 13084
rect 119972 13028 120028 13084
rect 120028 13028 120032 13084
rect 119968 13024 120032 13028
rect 239968 13084 240032 13088
rect 239968 13028 239972 13084
rect 239972 13028 240028 13084
rect 240028 13028 240032 13084
rect 239968 13024 240032 13028
rect 359968 13084 360032 13088
rect 359968 13028 359972 13084
rect 359972 13028 360028 13084
rect 360028 13028 360032 13084
rect 359968 13024 360032 13028
rect 479968 13084 480032 13088
rect 479968 13028 479972 13084
rect 479972 13028 480028 13084
rect 480028 13028 480032 13084
rect 479968 13024 480032 13028
rect 599968 13084 600032 13088
rect 599968 13028 599972 13084
rect 599972 13028 600028 13084
rect 600028 13028 600032 13084
rect 599968 13024 600032 13028
rect -32 8732 32 8736
rect -32 8676 -28 8732
rect -28 8676 28 8732
rect 28 8676 32 8732
rect -32 8672 32 8676
rect 119968 8732 120032 8736
rect 119968 8676 119972 8732
rect 119972 8676 120028 8732
rect 120028 8676 120032 8732
rect 119968 8672 120032 8676
rect 239968 8732 240032 8736
rect 239968 8676 239972 8732
rect 239972 8676 240028 8732
rect 240028 8676 240032 8732
rect 239968 8672 240032 8676
rect 359968 8732 360032 8736
rect 359968 8676 359972 8732
rect 359972 8676 360028 8732
rect 360028 8676 360032 8732
rect 359968 8672 360032 8676
rect 479968 8732 480032 8736
rect 479968 8676 479972 8732
rect 479972 8676 480028 8732
rect 480028 8676 480032 8732
rect 479968 8672 480032 8676
rect 599968 8732 600032 8736
rect 599968 8676 599972 8732
rect 599972 8676 600028 8732
rect 600028 8676 600032 8732
rect 599968 8672 600032 8676
rect -32 4380 32 4384
rect -32 4324 -28 4380
rect -28 4324 28 4380
rect 28 4324 32 4380
rect -32 4320 32 4324
rect 119968 4380 120032 4384
rect 119968 4324 119972 4380
rect 119972 4324 120028 4380
rect 120028 4324 120032 4380
rect 119968 4320 120032 4324
rect 239968 4380 240032 4384
rect 239968 4324 239972 4380
rect 239972 4324 240028 4380
rect 240028 4324 240032 4380
rect 239968 4320 240032 4324
rect 359968 4380 360032 4384
rect 359968 4324 359972 4380
rect 359972 4324 360028 4380
rect 360028 4324 360032 4380
rect 359968 4320 360032 4324
rect 479968 4380 480032 4384
rect 479968 4324 479972 4380
rect 479972 4324 480028 4380
rect 480028 4324 480032 4380
rect 479968 4320 480032 4324
rect 599968 4380 600032 4384
rect 599968 4324 599972 4380
rect 599972 4324 600028 4380
rect 600028 4324 600032 4380
rect 599968 4320 600032 4324
rect -32 28 32 32
rect -32 -28 -28 28
rect -28 -28 28 28
rect 28 -28 32 28
rect -32 -32 32 -28
rect 119968 28 120032 32
rect 119968 -28 119972 28
rect 119972 -28 120028 28
rect 120028 -28 120032 28
rect 119968 -32 120032 -28
rect 239968 28 240032 32
rect 239968 -28 239972 28
rect 239972 -28 240028 28
rect 240028 -28 240032 28
rect 239968 -32 240032 -28
rect 359968 28 360032 32
rect 359968 -28 359972 28
rect 359972 -28 360028 28
rect 360028 -28 360032 28
rect 359968 -32 360032 -28
rect 479968 28 480032 32
rect 479968 -28 479972 28
rect 479972 -28 480028 28
rect 480028 -28 480032 28
rect 479968 -32 480032 -28
rect 599968 28 600032 32
rect 599968 -28 599972 28
rect 599972 -28 600028 28
rect 600028 -28 600032 28
rect 599968 -32 600032 -28
<< metal4 >>
rect -160 21792 160 22920
rect -160 21728 -32 21792
rect 32 21728 160 21792
rect -160 17440 160 21728
rect -160 17376 -32 17440
rect 32 17376 160 17440
rect -160 13088 160 17376
rect -160 13024 -32 13088
rect 32 13024 160 13088
rect -160 8736 160 13024
rect -160 8672 -32 8736
rect 32 8672 160 8736
rect -160 4384 160 8672
rect -160 4320 -32 4384
rect 32 4320 160 4384
rect -160 32 160 4320
rect -160 -32 -32 32
rect 32 -32 160 32
rect -160 -1160 160 -32
rect 119840 21792 120160 22920
rect 119840 21728 119968 21792
rect 120032 21728 120160 21792
rect 119840 17440 120160 21728
rect 119840 17376 119968 17440
rect 120032 17376 120160 17440
rect 119840 13088 120160 17376
rect 119840 13024 119968 13088
rect 120032 13024 120160 13088
rect 119840 8736 120160 13024
rect 119840 8672 119968 8736
rect 120032 8672 120160 8736
rect 119840 4384 120160 8672
rect 119840 4320 119968 4384
rect 120032 4320 120160 4384
rect 119840 32 120160 4320
rect 119840 -32 119968 32
rect 120032 -32 120160 32
rect 119840 -1160 120160 -32
rect 239840 21792 240160 22920
rect 239840 21728 239968 21792
rect 240032 21728 240160 21792
rect 239840 17440 240160 21728
rect 239840 17376 239968 17440
rect 240032 17376 240160 17440
rect 239840 13088 240160 17376
rect 239840 13024 239968 13088
rect 240032 13024 240160 13088
rect 239840 8736 240160 13024
rect 239840 8672 239968 8736
rect 240032 8672 240160 8736
rect 239840 4384 240160 8672
rect 239840 4320 239968 4384
rect 240032 4320 240160 4384
rect 239840 32 240160 4320
rect 239840 -32 239968 32
rect 240032 -32 240160 32
rect 239840 -1160 240160 -32
rect 359840 21792 360160 22920
rect 359840 21728 359968 21792
rect 360032 21728 360160 21792
rect 359840 17440 360160 21728
rect 359840 17376 359968 17440
rect 360032 17376 360160 17440
rect 359840 13088 360160 17376
rect 359840 13024 359968 13088
rect 360032 13024 360160 13088
rect 359840 8736 360160 13024
rect 359840 8672 359968 8736
rect 360032 8672 360160 8736
rect 359840 4384 360160 8672
rect 359840 4320 359968 4384
rect 360032 4320 360160 4384
rect 359840 32 360160 4320
rect 359840 -32 359968 32
rect 360032 -32 360160 32
rect 359840 -1160 360160 -32
rect 479840 21792 480160 22920
rect 479840 21728 479968 21792
rect 480032 21728 480160 21792
rect 479840 17440 480160 21728
rect 479840 17376 479968 17440
rect 480032 17376 480160 17440
rect 479840 13088 480160 17376
rect 479840 13024 479968 13088
rect 480032 13024 480160 13088
rect 479840 8736 480160 13024
rect 479840 8672 479968 8736
rect 480032 8672 480160 8736
rect 479840 4384 480160 8672
rect 479840 4320 479968 4384
rect 480032 4320 480160 4384
rect 479840 32 480160 4320
rect 479840 -32 479968 32
rect 480032 -32 480160 32
rect 479840 -1160 480160 -32
rect 599840 21792 600160 22920
rect 599840 21728 599968 21792
rect 600032 21728 600160 21792
rect 599840 17440 600160 21728
rect 599840 17376 599968 17440
rect 600032 17376 600160 17440
rect 599840 13088 600160 17376
rect 599840 13024 599968 13088
rect 600032 13024 600160 13088
rect 599840 8736 600160 13024
rect 599840 8672 599968 8736
rect 600032 8672 600160 8736
rect 599840 4384 600160 8672
rect 599840 4320 599968 4384
rect 600032 4320 600160 4384
rect 599840 32 600160 4320
rect 599840 -32 599968 32
rect 600032 -32 600160 32
rect 599840 -1160 600160 -32
<< labels >>
flabel metal4 s -160 22600 160 22920 0 FreeSans 1920 0 0 0 pad0
port 0 nsew signal input
flabel metal4 s 599840 -1160 600160 -840 0 FreeSans 1920 0 0 0 pad1
port 1 nsew signal input
flabel metal1 s 59952 4304 60048 4400 0 FreeSans 448 0 0 0 tap0
port 2 nsew signal output
flabel metal1 s 179952 4304 180048 4400 0 FreeSans 448 0 0 0 tap1
port 3 nsew signal output
flabel metal1 s 419952 4304 420048 4400 0 FreeSans 448 0 0 0 tap2
port 4 nsew signal output
flabel metal1 s 539952 4304 540048 4400 0 FreeSans 448 0 0 0 tap3
port 5 nsew signal output
flabel metal1 s 59952 8656 60048 8752 0 FreeSans 448 0 0 0 tap4
port 6 nsew signal output
flabel metal1 s 179952 8656 180048 8752 0 FreeSans 448 0 0 0 tap5
port 7 nsew signal output
flabel metal1 s 419952 8656 420048 8752 0 FreeSans 448 0 0 0 tap6
port 8 nsew signal output
flabel metal1 s 539952 8656 540048 8752 0 FreeSans 448 0 0 0 tap7
port 9 nsew signal output
flabel metal1 s 59952 13008 60048 13104 0 FreeSans 448 0 0 0 tap8
port 10 nsew signal output
flabel metal1 s 179952 13008 180048 13104 0 FreeSans 448 0 0 0 tap9
port 11 nsew signal output
flabel metal1 s 419952 13008 420048 13104 0 FreeSans 448 0 0 0 tap10
port 12 nsew signal output
flabel metal1 s 539952 13008 540048 13104 0 FreeSans 448 0 0 0 tap11
port 13 nsew signal output
flabel metal1 s 59952 17360 60048 17456 0 FreeSans 448 0 0 0 tap12
port 14 nsew signal output
flabel metal1 s 179952 17360 180048 17456 0 FreeSans 448 0 0 0 tap13
port 15 nsew signal output
flabel metal1 s 419952 17360 420048 17456 0 FreeSans 448 0 0 0 tap14
port 16 nsew signal output
flabel metal1 s 539952 17360 540048 17456 0 FreeSans 448 0 0 0 tap15
port 17 nsew signal output
flabel metal4 s -30 -30 30 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction0
port 18 nsew signal bidirectional
flabel metal4 s -30 -30 30 30 0 FreeSans 480 0 0 0 VPWR_met4_6_junction0
port 19 nsew signal bidirectional
flabel metal4 s 119970 -30 120030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction1
port 20 nsew signal bidirectional
flabel metal4 s 119970 -30 120030 30 0 FreeSans 480 0 0 0 VPWR_met4_7_junction1
port 21 nsew signal bidirectional
flabel metal4 s 239970 -30 240030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction2
port 22 nsew signal bidirectional
flabel metal4 s 239970 -30 240030 30 0 FreeSans 480 0 0 0 VPWR_met4_8_junction2
port 23 nsew signal bidirectional
flabel metal4 s 359970 -30 360030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction3
port 24 nsew signal bidirectional
flabel metal4 s 359970 -30 360030 30 0 FreeSans 480 0 0 0 VPWR_met4_9_junction3
port 25 nsew signal bidirectional
flabel metal4 s 479970 -30 480030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction4
port 26 nsew signal bidirectional
flabel metal4 s 479970 -30 480030 30 0 FreeSans 480 0 0 0 VPWR_met4_10_junction4
port 27 nsew signal bidirectional
flabel metal4 s 599970 -30 600030 30 0 FreeSans 480 0 0 0 VPWR_met1_0_junction5
port 28 nsew signal bidirectional
flabel metal4 s 599970 -30 600030 30 0 FreeSans 480 0 0 0 VPWR_met4_11_junction5
port 29 nsew signal bidirectional
flabel metal4 s -30 4322 30 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction6
port 30 nsew signal bidirectional
flabel metal4 s -30 4322 30 4382 0 FreeSans 480 0 0 0 VPWR_met4_6_junction6
port 31 nsew signal bidirectional
flabel metal4 s 119970 4322 120030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction7
port 32 nsew signal bidirectional
flabel metal4 s 119970 4322 120030 4382 0 FreeSans 480 0 0 0 VPWR_met4_7_junction7
port 33 nsew signal bidirectional
flabel metal4 s 239970 4322 240030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction8
port 34 nsew signal bidirectional
flabel metal4 s 239970 4322 240030 4382 0 FreeSans 480 0 0 0 VPWR_met4_8_junction8
port 35 nsew signal bidirectional
flabel metal4 s 359970 4322 360030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction9
port 36 nsew signal bidirectional
flabel metal4 s 359970 4322 360030 4382 0 FreeSans 480 0 0 0 VPWR_met4_9_junction9
port 37 nsew signal bidirectional
flabel metal4 s 479970 4322 480030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction10
port 38 nsew signal bidirectional
flabel metal4 s 479970 4322 480030 4382 0 FreeSans 480 0 0 0 VPWR_met4_10_junction10
port 39 nsew signal bidirectional
flabel metal4 s 599970 4322 600030 4382 0 FreeSans 480 0 0 0 VPWR_met1_1_junction11
port 40 nsew signal bidirectional
flabel metal4 s 599970 4322 600030 4382 0 FreeSans 480 0 0 0 VPWR_met4_11_junction11
port 41 nsew signal bidirectional
flabel metal4 s -30 8674 30 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction12
port 42 nsew signal bidirectional
flabel metal4 s -30 8674 30 8734 0 FreeSans 480 0 0 0 VPWR_met4_6_junction12
port 43 nsew signal bidirectional
flabel metal4 s 119970 8674 120030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction13
port 44 nsew signal bidirectional
flabel metal4 s 119970 8674 120030 8734 0 FreeSans 480 0 0 0 VPWR_met4_7_junction13
port 45 nsew signal bidirectional
flabel metal4 s 239970 8674 240030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction14
port 46 nsew signal bidirectional
flabel metal4 s 239970 8674 240030 8734 0 FreeSans 480 0 0 0 VPWR_met4_8_junction14
port 47 nsew signal bidirectional
flabel metal4 s 359970 8674 360030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction15
port 48 nsew signal bidirectional
flabel metal4 s 359970 8674 360030 8734 0 FreeSans 480 0 0 0 VPWR_met4_9_junction15
port 49 nsew signal bidirectional
flabel metal4 s 479970 8674 480030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction16
port 50 nsew signal bidirectional
flabel metal4 s 479970 8674 480030 8734 0 FreeSans 480 0 0 0 VPWR_met4_10_junction16
port 51 nsew signal bidirectional
flabel metal4 s 599970 8674 600030 8734 0 FreeSans 480 0 0 0 VPWR_met1_2_junction17
port 52 nsew signal bidirectional
flabel metal4 s 599970 8674 600030 8734 0 FreeSans 480 0 0 0 VPWR_met4_11_junction17
port 53 nsew signal bidirectional
flabel metal4 s -30 13026 30 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction18
port 54 nsew signal bidirectional
flabel metal4 s -30 13026 30 13086 0 FreeSans 480 0 0 0 VPWR_met4_6_junction18
port 55 nsew signal bidirectional
flabel metal4 s 119970 13026 120030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction19
port 56 nsew signal bidirectional
flabel metal4 s 119970 13026 120030 13086 0 FreeSans 480 0 0 0 VPWR_met4_7_junction19
port 57 nsew signal bidirectional
flabel metal4 s 239970 13026 240030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction20
port 58 nsew signal bidirectional
flabel metal4 s 239970 13026 240030 13086 0 FreeSans 480 0 0 0 VPWR_met4_8_junction20
port 59 nsew signal bidirectional
flabel metal4 s 359970 13026 360030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction21
port 60 nsew signal bidirectional
flabel metal4 s 359970 13026 360030 13086 0 FreeSans 480 0 0 0 VPWR_met4_9_junction21
port 61 nsew signal bidirectional
flabel metal4 s 479970 13026 480030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction22
port 62 nsew signal bidirectional
flabel metal4 s 479970 13026 480030 13086 0 FreeSans 480 0 0 0 VPWR_met4_10_junction22
port 63 nsew signal bidirectional
flabel metal4 s 599970 13026 600030 13086 0 FreeSans 480 0 0 0 VPWR_met1_3_junction23
port 64 nsew signal bidirectional
flabel metal4 s 599970 13026 600030 13086 0 FreeSans 480 0 0 0 VPWR_met4_11_junction23
port 65 nsew signal bidirectional
flabel metal4 s -30 17378 30 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction24
port 66 nsew signal bidirectional
flabel metal4 s -30 17378 30 17438 0 FreeSans 480 0 0 0 VPWR_met4_6_junction24
port 67 nsew signal bidirectional
flabel metal4 s 119970 17378 120030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction25
port 68 nsew signal bidirectional
flabel metal4 s 119970 17378 120030 17438 0 FreeSans 480 0 0 0 VPWR_met4_7_junction25
port 69 nsew signal bidirectional
flabel metal4 s 239970 17378 240030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction26
port 70 nsew signal bidirectional
flabel metal4 s 239970 17378 240030 17438 0 FreeSans 480 0 0 0 VPWR_met4_8_junction26
port 71 nsew signal bidirectional
flabel metal4 s 359970 17378 360030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction27
port 72 nsew signal bidirectional
flabel metal4 s 359970 17378 360030 17438 0 FreeSans 480 0 0 0 VPWR_met4_9_junction27
port 73 nsew signal bidirectional
flabel metal4 s 479970 17378 480030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction28
port 74 nsew signal bidirectional
flabel metal4 s 479970 17378 480030 17438 0 FreeSans 480 0 0 0 VPWR_met4_10_junction28
port 75 nsew signal bidirectional
flabel metal4 s 599970 17378 600030 17438 0 FreeSans 480 0 0 0 VPWR_met1_4_junction29
port 76 nsew signal bidirectional
flabel metal4 s 599970 17378 600030 17438 0 FreeSans 480 0 0 0 VPWR_met4_11_junction29
port 77 nsew signal bidirectional
flabel metal4 s -30 21730 30 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction30
port 78 nsew signal bidirectional
flabel metal4 s -30 21730 30 21790 0 FreeSans 480 0 0 0 VPWR_met4_6_junction30
port 79 nsew signal bidirectional
flabel metal4 s 119970 21730 120030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction31
port 80 nsew signal bidirectional
flabel metal4 s 119970 21730 120030 21790 0 FreeSans 480 0 0 0 VPWR_met4_7_junction31
port 81 nsew signal bidirectional
flabel metal4 s 239970 21730 240030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction32
port 82 nsew signal bidirectional
flabel metal4 s 239970 21730 240030 21790 0 FreeSans 480 0 0 0 VPWR_met4_8_junction32
port 83 nsew signal bidirectional
flabel metal4 s 359970 21730 360030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction33
port 84 nsew signal bidirectional
flabel metal4 s 359970 21730 360030 21790 0 FreeSans 480 0 0 0 VPWR_met4_9_junction33
port 85 nsew signal bidirectional
flabel metal4 s 479970 21730 480030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction34
port 86 nsew signal bidirectional
flabel metal4 s 479970 21730 480030 21790 0 FreeSans 480 0 0 0 VPWR_met4_10_junction34
port 87 nsew signal bidirectional
flabel metal4 s 599970 21730 600030 21790 0 FreeSans 480 0 0 0 VPWR_met1_5_junction35
port 88 nsew signal bidirectional
flabel metal4 s 599970 21730 600030 21790 0 FreeSans 480 0 0 0 VPWR_met4_11_junction35
port 89 nsew signal bidirectional
rlabel metal1 2500 0 2500 0 0 VPWR_met1_0
rlabel metal1 2500 4352 2500 4352 0 VPWR_met1_1
rlabel metal1 2500 8704 2500 8704 0 VPWR_met1_2
rlabel metal1 2500 13056 2500 13056 0 VPWR_met1_3
rlabel metal1 2500 17408 2500 17408 0 VPWR_met1_4
rlabel metal1 2500 21760 2500 21760 0 VPWR_met1_5
rlabel metal4 0 -500 0 -500 0 VPWR_met4_6
rlabel metal4 120000 -500 120000 -500 0 VPWR_met4_7
rlabel metal4 240000 -500 240000 -500 0 VPWR_met4_8
rlabel metal4 360000 -500 360000 -500 0 VPWR_met4_9
rlabel metal4 480000 -500 480000 -500 0 VPWR_met4_10
rlabel metal4 600000 -500 600000 -500 0 VPWR_met4_11
<< properties >>
string FIXED_BBOX -1160 -2160 601160 23920
string generator ipmor draw
<< end >>
