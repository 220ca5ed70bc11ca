sites: 4
rows:
  n: [VSS mn Y
