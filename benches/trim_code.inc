* Trim pins from the code
* Each pin follows vdd_source, the bench's supply before its package
* resistance, through a driver's resistance. trim_word is the
* code plus 64, whose low six bits are the code's two's complement.
.param trim_word={code + 64}
Etrim0 trim0_source 0 vdd_source 0 {floor(trim_word) - 2 * floor(trim_word / 2)}
Rtrim0 trim0_source trim0 1k
Etrim1 trim1_source 0 vdd_source 0 {floor(trim_word / 2) - 2 * floor(trim_word / 4)}
Rtrim1 trim1_source trim1 1k
Etrim2 trim2_source 0 vdd_source 0 {floor(trim_word / 4) - 2 * floor(trim_word / 8)}
Rtrim2 trim2_source trim2 1k
Etrim3 trim3_source 0 vdd_source 0 {floor(trim_word / 8) - 2 * floor(trim_word / 16)}
Rtrim3 trim3_source trim3 1k
Etrim4 trim4_source 0 vdd_source 0 {floor(trim_word / 16) - 2 * floor(trim_word / 32)}
Rtrim4 trim4_source trim4 1k
Etrim5 trim5_source 0 vdd_source 0 {floor(trim_word / 32) - 2 * floor(trim_word / 64)}
Rtrim5 trim5_source trim5 1k
