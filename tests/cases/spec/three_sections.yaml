load:
  trace:
    sections: 3
