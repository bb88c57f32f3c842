# Tolvern -- datasheet_records: model records typed for tests/datasheet.test

| figure | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sndr_db: SNDR, sine near full scale | dB | 55.94 | 55.13 | 54.80 |
