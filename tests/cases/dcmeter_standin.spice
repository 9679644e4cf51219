* test bus and held output of a channel whose held value and droop rate are set by parameters

.param observe_level=1 test_level=0 low=0.3 high=1.5 step_at=5.015u
.param observe_end_low={held_low - rate_low*0.5e-6} observe_end_high={held_high - rate_high*0.5e-6}
.param window_low={held_low - rate_low*0.25e-6} window_high={held_high - rate_high*0.25e-6}
.param test_end_low={held_low - rate_low*32e-6} test_end_high={held_high - rate_high*32e-6}

vsource source 0 pwl(0 {low} {step_at} {low} {step_at+1n} {high})

* measured periods at 4 and 9 us in observe mode, at 33.5 and 98.5 us in test mode
vobserve observe_bus 0 pwl(0 {observe_end_low} 4.7499u {observe_end_low} 4.75u {window_low} 5u {observe_end_low}
+ 9u {observe_end_high} 9.7499u {observe_end_high} 9.75u {window_high} 10u {observe_end_high} 10.01u {observe_end_high})
vtest test_bus 0 pwl(0 {test_end_low} 34.2499u {test_end_low} 34.25u {window_low} 66u {test_end_low}
+ 98.5u {test_end_high} 99.2499u {test_end_high} 99.25u {window_high} 131u {test_end_high} 131.01u {test_end_high})
btbus tbus 0 v={observe_level}*v(observe_bus) + {test_level}*v(test_bus)

* an ideal meter, so that no decay is left to correct
rmeter tbus 0 1e15
ctest tbus 0 10p
