rtop vdd mid {ratio*1k}
rbottom mid 0 1k
