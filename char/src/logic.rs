// Cell functions and the arcs they give

use std::collections::BTreeMap;

use elstak_layout::Error;

/// A Liberty function: ! and ' for not, & * and space for and, | + for or, ^ for xor.
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

struct Parser<'a> {
    chars: Vec<char>,
    at: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn skip(&mut self) {
        while self.at < self.chars.len() && self.chars[self.at] == ' ' {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip();
        self.chars.get(self.at).copied()
    }

    fn fail(&self, what: &str) -> Error {
        Error::new(format!("function '{}': {what} at character {}", self.text, self.at + 1))
    }

    fn or(&mut self) -> Result<Expr, Error> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some('|') | Some('+')) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, Error> {
        let mut left = self.and()?;
        while self.peek() == Some('^') {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, Error> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some('&') | Some('*') => self.at += 1,
                // a space between two operands is an and
                Some(c) if c == '(' || c == '!' || c.is_ascii_alphanumeric() || c == '_' => {}
                _ => return Ok(left),
            }
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
    }

    fn unary(&mut self) -> Result<Expr, Error> {
        let mut expr = match self.peek() {
            Some('!') => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some('(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    return Err(self.fail("no closing parenthesis"));
                }
                self.at += 1;
                inner
            }
            Some(c) if c.is_ascii_alphanumeric() || c == '_' => {
                let start = self.at;
                while self.at < self.chars.len() && (self.chars[self.at].is_ascii_alphanumeric() || self.chars[self.at] == '_') {
                    self.at += 1;
                }
                let word: String = self.chars[start..self.at].iter().collect();
                match word.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ if word.starts_with(|c: char| c.is_ascii_digit()) => return Err(self.fail("a number other than 0 or 1")),
                    _ => Expr::Pin(word),
                }
            }
            _ => return Err(self.fail("an operand is missing")),
        };
        while self.at < self.chars.len() && self.chars[self.at] == '\'' {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

pub fn parse(text: &str) -> Result<Expr, Error> {
    let mut parser = Parser { chars: text.chars().collect(), at: 0, text };
    let expr = parser.or()?;
    if parser.peek().is_some() {
        return Err(parser.fail("unexpected text"));
    }
    Ok(expr)
}

impl Expr {
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, Error> {
        Ok(match self {
            Expr::Const(value) => *value,
            Expr::Pin(name) => *values.get(name).ok_or_else(|| Error::new(format!("pin {name} has no value")))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(a, b) => a.eval(values)? & b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? | b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }

    pub fn pins(&self, found: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Pin(name) => {
                if !found.contains(name) {
                    found.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.pins(found),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.pins(found);
                b.pins(found);
            }
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

/// One way to make an output edge: the other inputs held, the input starting low or high.
#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub side: Vec<(String, bool)>,
    pub input_rises: bool,
}

/// An output edge caused by one input, over every side state that lets it through.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub output_rises: bool,
    pub sense: Sense,
    pub cases: Vec<Case>,
}

/// Every assignment of `pins`, counting up with the first pin as the highest bit.
pub fn states(pins: &[String]) -> Vec<Vec<(String, bool)>> {
    (0..1u32 << pins.len())
        .map(|code| pins.iter().enumerate().map(|(at, pin)| (pin.clone(), code >> (pins.len() - 1 - at) & 1 == 1)).collect())
        .collect()
}

/// The arcs of one output: for each input, the output's rising edge and then its falling one.
pub fn arcs(output: &str, function: &Expr, inputs: &[String]) -> Result<Vec<Arc>, Error> {
    let mut used = Vec::new();
    function.pins(&mut used);
    if let Some(stray) = used.iter().find(|pin| !inputs.contains(pin)) {
        return Err(Error::new(format!("{output}'s function names {stray}, which is no input")));
    }
    let mut found = Vec::new();
    for input in inputs {
        let others: Vec<String> = inputs.iter().filter(|pin| *pin != input).cloned().collect();
        let mut rises = Vec::new();
        let mut falls = Vec::new();
        let (mut positive, mut negative) = (false, false);
        for side in states(&others) {
            let mut values: BTreeMap<String, bool> = side.iter().cloned().collect();
            values.insert(input.clone(), false);
            let low = function.eval(&values)?;
            values.insert(input.clone(), true);
            let high = function.eval(&values)?;
            if low == high {
                continue;
            }
            positive |= high;
            negative |= !high;
            // the input's rise gives the output's edge to `high`
            let rising = Case { side: side.clone(), input_rises: true };
            let falling = Case { side, input_rises: false };
            if high {
                rises.push(rising);
                falls.push(falling);
            } else {
                falls.push(rising);
                rises.push(falling);
            }
        }
        if rises.is_empty() {
            continue;
        }
        let sense = match (positive, negative) {
            (true, false) => Sense::Positive,
            (false, true) => Sense::Negative,
            _ => Sense::Non,
        };
        for (output_rises, cases) in [(true, rises), (false, falls)] {
            found.push(Arc { input: input.clone(), output: output.to_string(), output_rises, sense, cases });
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn parses_liberty_operators() {
        let values: BTreeMap<String, bool> = [("A".to_string(), true), ("B".to_string(), false)].into_iter().collect();
        for (text, expected) in [("!(A&B)", true), ("A B", false), ("A*B'", true), ("A|B", true), ("A+B", true), ("A^B", true), ("!A", false), ("1", true), ("0", false)] {
            assert_eq!(parse(text).unwrap().eval(&values).unwrap(), expected, "{text}");
        }
    }

    #[test]
    fn refuses_a_garbled_function() {
        for text in ["", "!(A&B", "A&", "A)", "2", "A ? B"] {
            assert!(parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn an_inverter_has_one_negative_arc_each_way() {
        let found = arcs("Y", &parse("!A").unwrap(), &pins(&["A"])).unwrap();
        assert_eq!(found.len(), 2);
        assert!(found[0].output_rises && !found[0].cases[0].input_rises);
        assert!(!found[1].output_rises && found[1].cases[0].input_rises);
        assert!(found.iter().all(|arc| arc.sense == Sense::Negative));
    }

    #[test]
    fn a_nand_input_passes_only_with_the_other_high() {
        let found = arcs("Y", &parse("!(A&B)").unwrap(), &pins(&["A", "B"])).unwrap();
        assert_eq!(found.len(), 4);
        assert_eq!(found[0].cases, vec![Case { side: vec![("B".to_string(), true)], input_rises: false }]);
        assert_eq!(found[2].input, "B");
        assert_eq!(found[2].cases[0].side, vec![("A".to_string(), true)]);
    }

    #[test]
    fn an_xor_input_is_non_unate_with_two_cases() {
        let found = arcs("Y", &parse("A^B").unwrap(), &pins(&["A", "B"])).unwrap();
        assert_eq!(found[0].sense, Sense::Non);
        assert_eq!(found[0].cases.len(), 2);
    }

    #[test]
    fn a_tie_has_no_arc_and_a_stray_pin_is_refused() {
        assert!(arcs("Y", &parse("1").unwrap(), &[]).unwrap().is_empty());
        assert!(arcs("Y", &parse("!C").unwrap(), &pins(&["A"])).is_err());
    }
}
