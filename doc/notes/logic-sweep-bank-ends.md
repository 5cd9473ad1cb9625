# Logic testbench sweep past the bank's ends

When the bank's fixed part went from 58 to 48 units, the logic testbench stopped before its first case with "no case has RC beyond code 0" (whole sign-off run of signoff/illtrim.toml on the redrawn array, logic bench). Its RC sweep ran from 0.6 to 1.8 times nominal. With 48 fixed units, nominal RC calibrates to code 42 in the calibration model, and code 0 is reached only above 1.84 times nominal, so no case left the bank at its low end. The planted logic fault was reported as unable to catch anything in the same run, since its row failed without the fault too.

The sweep now runs from 0.55 to 2.0 times nominal in 200 steps, which reaches every code and passes both ends of the bank (376 cases in all). The tests of the calibration model and of the logic's vectors expect the codes of the 48-unit bank (42 at nominal RC). In the following whole sign-off run the logic bench reported no failure and no unknown output, and the planted fault was caught.

The fixed part then went from 48 to 33 units, because the phase lead resistors lower the cutoff by about 15 % and the decision that restores it moves the code down by about 15. Nominal RC now calibrates to code 57 in the calibration model, and code 0 is reached only above 2.74 times nominal. The sweep runs from 0.55 to 3.0 times nominal, still in 200 steps and 376 cases in all, and reaches every code and passes both ends. The tests expect the codes of the 33-unit bank (57 at nominal RC). The logic bench then reported 376 cases with no failure and 49 reset checks with no unknown output (`signoff sim signoff/illtrim.toml logic`).
