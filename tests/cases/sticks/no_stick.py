CELL = "agdomi__hsinv_4"
