nrz eye with one post-cursor for the eye measurement
* ============================================================================
* eye_nrz.sp  differential NRZ with known eye opening
* ============================================================================
* Bit n of prbs7_160.bits is centred at 1017 ps + n * 80 ps and holds
* 100 mV * (b(n) + 0.2 * b(n-1)), b = +-1, flat for 60 ps with 20 ps
* linear edges. The eye is 160 mV high and spans -38 ps to +40 ps about
* the bit centre (0.975 UI).

vsp sum_p 0 pwl(
+ 0p 0.49  1047p 0.49  1067p 0.49  1127p 0.49
+ 1147p 0.49  1207p 0.49  1227p 0.49  1287p 0.49
+ 1307p 0.49  1367p 0.49  1387p 0.49  1447p 0.49
+ 1467p 0.59  1527p 0.59  1547p 0.51  1607p 0.51
+ 1627p 0.49  1687p 0.49  1707p 0.49  1767p 0.49
+ 1787p 0.49  1847p 0.49  1867p 0.49  1927p 0.49
+ 1947p 0.59  2007p 0.59  2027p 0.61  2087p 0.61
+ 2107p 0.51  2167p 0.51  2187p 0.49  2247p 0.49
+ 2267p 0.49  2327p 0.49  2347p 0.49  2407p 0.49
+ 2427p 0.59  2487p 0.59  2507p 0.51  2567p 0.51
+ 2587p 0.59  2647p 0.59  2667p 0.51  2727p 0.51
+ 2747p 0.49  2807p 0.49  2827p 0.49  2887p 0.49
+ 2907p 0.59  2967p 0.59  2987p 0.61  3047p 0.61
+ 3067p 0.61  3127p 0.61  3147p 0.61  3207p 0.61
+ 3227p 0.51  3287p 0.51  3307p 0.49  3367p 0.49
+ 3387p 0.59  3447p 0.59  3467p 0.51  3527p 0.51
+ 3547p 0.49  3607p 0.49  3627p 0.49  3687p 0.49
+ 3707p 0.59  3767p 0.59  3787p 0.51  3847p 0.51
+ 3867p 0.59  3927p 0.59  3947p 0.61  4007p 0.61
+ 4027p 0.51  4087p 0.51  4107p 0.49  4167p 0.49
+ 4187p 0.59  4247p 0.59  4267p 0.61  4327p 0.61
+ 4347p 0.61  4407p 0.61  4427p 0.51  4487p 0.51
+ 4507p 0.59  4567p 0.59  4587p 0.51  4647p 0.51
+ 4667p 0.59  4727p 0.59  4747p 0.51  4807p 0.51
+ 4827p 0.49  4887p 0.49  4907p 0.59  4967p 0.59
+ 4987p 0.61  5047p 0.61  5067p 0.61  5127p 0.61
+ 5147p 0.61  5207p 0.61  5227p 0.61  5287p 0.61
+ 5307p 0.51  5367p 0.51  5387p 0.59  5447p 0.59
+ 5467p 0.51  5527p 0.51  5547p 0.49  5607p 0.49
+ 5627p 0.49  5687p 0.49  5707p 0.49  5767p 0.49
+ 5787p 0.59  5847p 0.59  5867p 0.61  5927p 0.61
+ 5947p 0.61  6007p 0.61  6027p 0.51  6087p 0.51
+ 6107p 0.49  6167p 0.49  6187p 0.49  6247p 0.49
+ 6267p 0.59  6327p 0.59  6347p 0.51  6407p 0.51
+ 6427p 0.49  6487p 0.49  6507p 0.59  6567p 0.59
+ 6587p 0.51  6647p 0.51  6667p 0.49  6727p 0.49
+ 6747p 0.59  6807p 0.59  6827p 0.61  6887p 0.61
+ 6907p 0.51  6967p 0.51  6987p 0.59  7047p 0.59
+ 7067p 0.61  7127p 0.61  7147p 0.51  7207p 0.51
+ 7227p 0.59  7287p 0.59  7307p 0.51  7367p 0.51
+ 7387p 0.59  7447p 0.59  7467p 0.61  7527p 0.61
+ 7547p 0.51  7607p 0.51  7627p 0.59  7687p 0.59
+ 7707p 0.61  7767p 0.61  7787p 0.61  7847p 0.61
+ 7867p 0.61  7927p 0.61  7947p 0.51  8007p 0.51
+ 8027p 0.59  8087p 0.59  8107p 0.61  8167p 0.61
+ 8187p 0.51  8247p 0.51  8267p 0.49  8327p 0.49
+ 8347p 0.49  8407p 0.49  8427p 0.59  8487p 0.59
+ 8507p 0.61  8567p 0.61  8587p 0.51  8647p 0.51
+ 8667p 0.59  8727p 0.59  8747p 0.51  8807p 0.51
+ 8827p 0.49  8887p 0.49  8907p 0.59  8967p 0.59
+ 8987p 0.51  9047p 0.51  9067p 0.59  9127p 0.59
+ 9147p 0.61  9207p 0.61  9227p 0.61  9287p 0.61
+ 9307p 0.51  9367p 0.51  9387p 0.59  9447p 0.59
+ 9467p 0.61  9527p 0.61  9547p 0.61  9607p 0.61
+ 9627p 0.51  9687p 0.51  9707p 0.49  9767p 0.49
+ 9787p 0.59  9847p 0.59  9867p 0.61  9927p 0.61
+ 9947p 0.51  10007p 0.51  10027p 0.49  10087p 0.49
+ 10107p 0.59  10167p 0.59  10187p 0.51  10247p 0.51
+ 10267p 0.59  10327p 0.59  10347p 0.51  10407p 0.51
+ 10427p 0.59  10487p 0.59  10507p 0.51  10567p 0.51
+ 10587p 0.59  10647p 0.59  10667p 0.61  10727p 0.61
+ 10747p 0.61  10807p 0.61  10827p 0.61  10887p 0.61
+ 10907p 0.61  10967p 0.61  10987p 0.61  11047p 0.61
+ 11067p 0.61  11127p 0.61  11147p 0.51  11207p 0.51
+ 11227p 0.49  11287p 0.49  11307p 0.49  11367p 0.49
+ 11387p 0.49  11447p 0.49  11467p 0.49  11527p 0.49
+ 11547p 0.49  11607p 0.49  11627p 0.59  11687p 0.59
+ 11707p 0.51  11767p 0.51  11787p 0.49  11847p 0.49
+ 11867p 0.49  11927p 0.49  11947p 0.49  12007p 0.49
+ 12027p 0.49  12087p 0.49  12107p 0.59  12167p 0.59
+ 12187p 0.61  12247p 0.61  12267p 0.51  12327p 0.51
+ 12347p 0.49  12407p 0.49  12427p 0.49  12487p 0.49
+ 12507p 0.49  12567p 0.49  12587p 0.59  12647p 0.59
+ 12667p 0.51  12727p 0.51  12747p 0.59  12807p 0.59
+ 12827p 0.51  12887p 0.51  12907p 0.49  12967p 0.49
+ 12987p 0.49  13047p 0.49  13067p 0.59  13127p 0.59
+ 13147p 0.61  13207p 0.61  13227p 0.61  13287p 0.61
+ 13307p 0.61  13367p 0.61  13387p 0.51  13447p 0.51
+ 13467p 0.49  13527p 0.49  13547p 0.59  13607p 0.59
+ 13627p 0.51  13687p 0.51  13707p 0.49  13767p 0.49)
vsn sum_n 0 pwl(
+ 0p 0.61  1047p 0.61  1067p 0.61  1127p 0.61
+ 1147p 0.61  1207p 0.61  1227p 0.61  1287p 0.61
+ 1307p 0.61  1367p 0.61  1387p 0.61  1447p 0.61
+ 1467p 0.51  1527p 0.51  1547p 0.59  1607p 0.59
+ 1627p 0.61  1687p 0.61  1707p 0.61  1767p 0.61
+ 1787p 0.61  1847p 0.61  1867p 0.61  1927p 0.61
+ 1947p 0.51  2007p 0.51  2027p 0.49  2087p 0.49
+ 2107p 0.59  2167p 0.59  2187p 0.61  2247p 0.61
+ 2267p 0.61  2327p 0.61  2347p 0.61  2407p 0.61
+ 2427p 0.51  2487p 0.51  2507p 0.59  2567p 0.59
+ 2587p 0.51  2647p 0.51  2667p 0.59  2727p 0.59
+ 2747p 0.61  2807p 0.61  2827p 0.61  2887p 0.61
+ 2907p 0.51  2967p 0.51  2987p 0.49  3047p 0.49
+ 3067p 0.49  3127p 0.49  3147p 0.49  3207p 0.49
+ 3227p 0.59  3287p 0.59  3307p 0.61  3367p 0.61
+ 3387p 0.51  3447p 0.51  3467p 0.59  3527p 0.59
+ 3547p 0.61  3607p 0.61  3627p 0.61  3687p 0.61
+ 3707p 0.51  3767p 0.51  3787p 0.59  3847p 0.59
+ 3867p 0.51  3927p 0.51  3947p 0.49  4007p 0.49
+ 4027p 0.59  4087p 0.59  4107p 0.61  4167p 0.61
+ 4187p 0.51  4247p 0.51  4267p 0.49  4327p 0.49
+ 4347p 0.49  4407p 0.49  4427p 0.59  4487p 0.59
+ 4507p 0.51  4567p 0.51  4587p 0.59  4647p 0.59
+ 4667p 0.51  4727p 0.51  4747p 0.59  4807p 0.59
+ 4827p 0.61  4887p 0.61  4907p 0.51  4967p 0.51
+ 4987p 0.49  5047p 0.49  5067p 0.49  5127p 0.49
+ 5147p 0.49  5207p 0.49  5227p 0.49  5287p 0.49
+ 5307p 0.59  5367p 0.59  5387p 0.51  5447p 0.51
+ 5467p 0.59  5527p 0.59  5547p 0.61  5607p 0.61
+ 5627p 0.61  5687p 0.61  5707p 0.61  5767p 0.61
+ 5787p 0.51  5847p 0.51  5867p 0.49  5927p 0.49
+ 5947p 0.49  6007p 0.49  6027p 0.59  6087p 0.59
+ 6107p 0.61  6167p 0.61  6187p 0.61  6247p 0.61
+ 6267p 0.51  6327p 0.51  6347p 0.59  6407p 0.59
+ 6427p 0.61  6487p 0.61  6507p 0.51  6567p 0.51
+ 6587p 0.59  6647p 0.59  6667p 0.61  6727p 0.61
+ 6747p 0.51  6807p 0.51  6827p 0.49  6887p 0.49
+ 6907p 0.59  6967p 0.59  6987p 0.51  7047p 0.51
+ 7067p 0.49  7127p 0.49  7147p 0.59  7207p 0.59
+ 7227p 0.51  7287p 0.51  7307p 0.59  7367p 0.59
+ 7387p 0.51  7447p 0.51  7467p 0.49  7527p 0.49
+ 7547p 0.59  7607p 0.59  7627p 0.51  7687p 0.51
+ 7707p 0.49  7767p 0.49  7787p 0.49  7847p 0.49
+ 7867p 0.49  7927p 0.49  7947p 0.59  8007p 0.59
+ 8027p 0.51  8087p 0.51  8107p 0.49  8167p 0.49
+ 8187p 0.59  8247p 0.59  8267p 0.61  8327p 0.61
+ 8347p 0.61  8407p 0.61  8427p 0.51  8487p 0.51
+ 8507p 0.49  8567p 0.49  8587p 0.59  8647p 0.59
+ 8667p 0.51  8727p 0.51  8747p 0.59  8807p 0.59
+ 8827p 0.61  8887p 0.61  8907p 0.51  8967p 0.51
+ 8987p 0.59  9047p 0.59  9067p 0.51  9127p 0.51
+ 9147p 0.49  9207p 0.49  9227p 0.49  9287p 0.49
+ 9307p 0.59  9367p 0.59  9387p 0.51  9447p 0.51
+ 9467p 0.49  9527p 0.49  9547p 0.49  9607p 0.49
+ 9627p 0.59  9687p 0.59  9707p 0.61  9767p 0.61
+ 9787p 0.51  9847p 0.51  9867p 0.49  9927p 0.49
+ 9947p 0.59  10007p 0.59  10027p 0.61  10087p 0.61
+ 10107p 0.51  10167p 0.51  10187p 0.59  10247p 0.59
+ 10267p 0.51  10327p 0.51  10347p 0.59  10407p 0.59
+ 10427p 0.51  10487p 0.51  10507p 0.59  10567p 0.59
+ 10587p 0.51  10647p 0.51  10667p 0.49  10727p 0.49
+ 10747p 0.49  10807p 0.49  10827p 0.49  10887p 0.49
+ 10907p 0.49  10967p 0.49  10987p 0.49  11047p 0.49
+ 11067p 0.49  11127p 0.49  11147p 0.59  11207p 0.59
+ 11227p 0.61  11287p 0.61  11307p 0.61  11367p 0.61
+ 11387p 0.61  11447p 0.61  11467p 0.61  11527p 0.61
+ 11547p 0.61  11607p 0.61  11627p 0.51  11687p 0.51
+ 11707p 0.59  11767p 0.59  11787p 0.61  11847p 0.61
+ 11867p 0.61  11927p 0.61  11947p 0.61  12007p 0.61
+ 12027p 0.61  12087p 0.61  12107p 0.51  12167p 0.51
+ 12187p 0.49  12247p 0.49  12267p 0.59  12327p 0.59
+ 12347p 0.61  12407p 0.61  12427p 0.61  12487p 0.61
+ 12507p 0.61  12567p 0.61  12587p 0.51  12647p 0.51
+ 12667p 0.59  12727p 0.59  12747p 0.51  12807p 0.51
+ 12827p 0.59  12887p 0.59  12907p 0.61  12967p 0.61
+ 12987p 0.61  13047p 0.61  13067p 0.51  13127p 0.51
+ 13147p 0.49  13207p 0.49  13227p 0.49  13287p 0.49
+ 13307p 0.49  13367p 0.49  13387p 0.59  13447p 0.59
+ 13467p 0.61  13527p 0.61  13547p 0.51  13607p 0.51
+ 13627p 0.59  13687p 0.59  13707p 0.61  13767p 0.61)

.options num_threads=1
.tran 100p 14000p

.control
run
set filetype=binary
write eye_nrz.rawfile v(sum_p) v(sum_n)
.endc

.end
