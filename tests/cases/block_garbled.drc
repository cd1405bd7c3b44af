violation count: 4
