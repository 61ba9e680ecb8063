corners:
  - {name: ss_85c, temp: 90}
