# the E label moved onto the C1 trunk
cell = "hbt_pair"
relabel = [{text = "E", onto = "C1"}]
