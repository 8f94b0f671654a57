* APPLIED SETTING
* Benches without the sequencer apply the TP pins as they are.
Rtpa0 tp0 tpa0 1
Rtpa1 tp1 tpa1 1
