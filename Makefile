.PHONY: all lane lane-fine serialiser corrector detector replica crossed channel signoff test

all: model logic logic-bench build/logic/test_plant duty

include rtl/logic.mk
include model/model.mk
include benches/duty/duty.mk

lane: all
	signoff sim signoff/lane.toml lane --corner tt_1v20_25c

lane-fine: all
	signoff sim benches/design.toml lane_fine --corner tt_1v20_25c

serialiser:
	signoff sim signoff/lane.toml serialiser --corner tt_1v20_25c,ss_1v14_125c,ff_1v26_m40c --at duty=0.42,0.5,0.58

corrector:
	signoff sim benches/design.toml corrector --corner tt_1v20_25c,ss_1v14_125c,ff_1v26_m40c

detector:
	signoff sim benches/design.toml detector --corner tt_1v20_25c,ss_1v14_125c,ff_1v26_m40c

replica:
	signoff sim benches/design.toml replica --corner ff_1v26_125c,ss_1v14_m40c,tt_1v20_25c -j 2

crossed:
	-signoff sim benches/crossed.toml serialiser --corner ss_1v14_m40c,ff_1v14_125c,ss_1v14_125c_bcs,ff_1v26_m40c_wcs --at duty=0.42,0.58
	-signoff sim benches/crossed.toml nearend --corner ff_1v26_125c,ff_1v20_85c,ss_1v14_125c_bcs,ff_1v26_m40c_wcs
	-signoff sim benches/crossed.toml corrector --corner ss_1v14_m40c,ff_1v14_125c,ff_1v26_125c,ss_1v14_125c_bcs,ff_1v26_m40c_wcs
	-signoff sim benches/crossed.toml corrector_ends --corner ss_1v14_125c_bcs,ff_1v26_m40c_wcs,ff_1v26_125c,ff_1v20_85c
	-signoff sim benches/crossed.toml corrector_code0 --corner ss_1v14_m40c,ff_1v14_125c,ss_1v14_125c_bcs,ff_1v26_m40c_wcs,ff_1v26_125c,ff_1v20_85c
	-signoff sim benches/crossed.toml detector --corner ss_1v14_m40c,ff_1v14_125c,ss_1v14_125c_bcs,ff_1v26_m40c_wcs --at duty=0.5

channel:
	python3 channel/generate.py

signoff: all
	signoff run signoff/lane.toml

test: build/model/test_eye build/model/lane_measure build/model/test_model build/model/link build/logic/test_plant build/duty/test_duty logic-lint
	@mkdir -p build/model/scratch
	tests/run_tests.sh
