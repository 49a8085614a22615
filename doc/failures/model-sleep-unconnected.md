# The model left the SAR's sleep input open

Commit e0db397 gave the SAR a sleep input and a pd output, with cal_en = cal_en_q & !pd, but the model still instanced the SAR without them. sleep floated at z, so pd = sleep & (ready | !woken) was unknown wherever its second term was high, which is during reset and SYNC and again after ready. cal_en was then x at power-up and after ready. The logic bench on that commit (`signoff sim signoff/mulref.toml logic`) gave 194 failures and 934 unknown outputs in its 30 runs, all on cal_en. In the search itself woken was high and ready low, so pd was 0 and the codes were still right, and the model's calibration run still ended at the nominal code.

The model now has a sleep input and a pd output, connected to the SAR's, and the logic bench and the model's calibration run drive sleep from time zero. pd is checked for unknown values with the other logic outputs. The logic bench on commit 6f92656 gives 0 failures and 0 unknown outputs in 37 runs, seven of them sleep runs.
